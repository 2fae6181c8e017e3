* gaincell_dc: the gain cell's standing output current I_O and the output
* pair's differential DC offset, at unity gain (S2 = 0) and at -30 dB (S2 by
* bisection for a 100 kHz gain of -30 dB, as in benches/bandwidth.sp), with
* the filter fixture, the comparator and the mixer fixture as loads, and
* IB = 2.5 uA from a bench source. Also the input pair's standing current a
* side (M6a, read from the device: use --schematic once the cell is drawn),
* for the class-A check against the 31.6 uA input peak at -30 dB.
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
.control
set num_threads=1
let lo = 0
let hi = 0.4
let k = 0
op
let io0_ua = (i(v.xf.vsp) + i(v.xf.vsn))/2*1e6
let os0_na = (i(v.xf.vsp) - i(v.xf.vsn))/2*1e9
let iin0_ua = (@m.xgc.xm6a1.msky130_fd_pr__pfet_01v8[id] + @m.xgc.xm6a2.msky130_fd_pr__pfet_01v8[id] + @m.xgc.xm6a3.msky130_fd_pr__pfet_01v8[id] + @m.xgc.xm6a4.msky130_fd_pr__pfet_01v8[id])*1e6
echo "io0_ua = $&io0_ua"
echo "os0_na = $&os0_na"
echo "iin0_ua = $&iin0_ua"
setplot const
while k < 24
  let mid = (lo + hi)/2
  alter VS2 dc = mid
  ac lin 1 100k 100k
  let g = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2))
  if g > -30
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
alter VS2 dc = (lo + hi)/2
op
let io30_ua = (i(v.xf.vsp) + i(v.xf.vsn))/2*1e6
let os30_na = (i(v.xf.vsp) - i(v.xf.vsn))/2*1e9
let iin30_ua = (@m.xgc.xm6a1.msky130_fd_pr__pfet_01v8[id] + @m.xgc.xm6a2.msky130_fd_pr__pfet_01v8[id] + @m.xgc.xm6a3.msky130_fd_pr__pfet_01v8[id] + @m.xgc.xm6a4.msky130_fd_pr__pfet_01v8[id])*1e6
let s2_30 = v(s2)
echo "io30_ua = $&io30_ua"
echo "os30_na = $&os30_na"
echo "iin30_ua = $&iin30_ua"
echo "s2_30_v = $&s2_30"
.endc
.end
