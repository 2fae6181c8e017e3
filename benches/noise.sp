* noise: an estimate from .noise (ngspice has no periodic noise analysis and
* its devices are silent in transient). Gain cell at unity (S2 at VSS, as the
* follower holds it at the floor), loaded by the filter input and the
* comparator, fed by the mixer fixture (whose 100 kOhm resistors' noise is
* counted). Output: i = (i_P - i_N)/2, read as a voltage through noiseless
* CCVSs of 0.5 Ohm each. dr_db = knee rms (1 uA / sqrt 2) over the output
* noise integrated from 1 kHz to 2 MHz.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/fixtures.sp
VDDM vddm 0 {vdd}
VDDF vddf 0 {vdd}
VEN en 0 {vdd}
VS2 s2 0 0
IIB ib 0 2.5u
IIK ik 0 0.5u
IIA ia 0 3u
VINT vint 0 0.6
VMIX vmix 0 0.6
VAMP amp 0 0
IAC inn inp 0 ac 1
* no transient here: couple the mixer's 100 kOhm with a long time constant
xmix inp inn amp vmix trokel_mixer tdc=1
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 cms cms xa xa xb xb ib en vddm 0 trokel_gaincell
xcmp rp rn ik ia vint fire 0 0 en cmr cmr ga ga vddm 0 trokel_comparator
CWRP rp 0 10f
CWRN rn 0 10f
HP np 0 v.xf.vsp 0.5
HN no np v.xf.vsn -0.5
.control
set num_threads=1
noise v(no) IAC dec 20 1k 2Meg 1
setplot noise2
let vn = onoise_total
let dr_db = 20*log10(0.70711e-6/vn)
let in_na = vn*1e9
echo "noise: output noise $&in_na nA rms, 1 kHz - 2 MHz"
echo "dr_db = $&dr_db"
.endc
.end
