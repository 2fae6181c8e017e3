* startup: supply ramp of ramp_us with every enable tied high (to the ramp),
* no input; t_us from the end of the ramp until both common-mode loops hold
* their bias within 5% of its final value (mean over the last 2 us) and stay
* there, the later of the two (measure/dcsettle.py): the gain cell's loop by
* the output pair's current icm, the comparator's by the gate voltage of its
* error diode N5 (ccm = v(xdut.cmr), which sets the input pair's added bias).
* The measure takes several vectors (--vector icm,NAME) and reports the
* latest of their times (measure/startup.py); the comparator's common-mode
* loop, once built, adds its bias vector to the raw file and to --vector.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ramp_us=1
.option scale=1e-6
* Gear integration: with the trapezoidal rule the current through the
* filter fixture's 0 V meters rang point to point (+-0.27 uA on 5.2 uA, every
* 10 ns step) once the bias had settled, at ss -40 C, which the 5 % band
* reads as not settled; an alternation at the step rate is the integration
* rule's own (with Gear the same run at ss -40 C settles in 1.27 us)
.option method=gear
.include benches/lib/cells.sp
.include benches/lib/fixtures.sp
VDDM vddm 0 pwl(0 0 {ramp_us*1u} {vdd})
VDDB vddb 0 pwl(0 0 {ramp_us*1u} {vdd})
VDDF vddf 0 {vdd}
VMIX vmix 0 0.6
xr rbc rbt rbk vddb trokel_refs
VPBC rbc ibc 0
VPBT rbt ibt 0
VPBK rbk iknee 0
VAMP amp 0 0
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
xdut vddm 0 inp inn outp outn ibc ibt iknee vddm vddm 0 0 trokel_agc
.csparam ramp_cs = {ramp_us}
.save i(v.xf.vsp) i(v.xf.vsn) v(xdut.cmr)
.control
set num_threads=1
let tend = (ramp_cs + 10)*1e-6
tran 10n $&tend
let icm = i(v.xf.vsp) + i(v.xf.vsn)
let ccm = v(xdut.cmr)
write startup.raw icm ccm
.endc
.end
