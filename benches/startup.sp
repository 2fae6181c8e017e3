* startup: supply ramp of ramp_us with every enable tied high (to the ramp),
* no input; t_us from the end of the ramp until the gain cell's
* common-mode loop holds the output pair's current within 5% of its final
* value (mean over the last 2 us) and stays there
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param ramp_us=1
.option scale=1e-6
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
.save i(v.xf.vsp) i(v.xf.vsn)
.control
set num_threads=1
let tend = (ramp_cs + 10)*1e-6
tran 10n $&tend
let icm = i(v.xf.vsp) + i(v.xf.vsn)
let t0 = ramp_cs*1e-6
let tf0 = tend - 2e-6
meas tran ifin avg icm from=$&tf0 to=$&tend
let hi = ifin*1.05
let lo = ifin*0.95
* last time the common-mode current is outside +-5%
let outside = (icm > hi) | (icm < lo)
let tlast = t0
let n = length(time)
let k = 0
while k < n
  if time[k] >= t0
    if outside[k] > 0
      let tlast = time[k]
    end
  end
  let k = k + 1
end
let t_us = (tlast - t0)*1e6
let icm_ua = ifin*1e6
echo "startup: output pair common mode settles to $&icm_ua uA"
echo "t_us = $&t_us"
.endc
.end
