* stability: closed-loop steps, phase margin estimated from the overshoot
* (measure/stepresp.py; a second-order estimate, not a loop-gain probe: the
* loops close inside the blocks, where a bench cannot break them).
* The gain cell, loaded by the filter input and the comparator, with its S2
* driven by the follower from a bench VINT, at two gains: near unity
* (S2 ~ 0.03 V) and at about -30 dB (S2 ~ 0.17 V), each set by bisection.
*   cell CM loop: a +10 % step of the reference IB at 3 us; the output
*     pair's common-mode current icm follows it through the loop;
*   follower: a +10 mV step of VINT at 6 us; S2 follows it.
* The comparator has no common-mode loop (spice/trokel_comparator.sp).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/fixtures.sp
VDDM vddm 0 {vdd}
VDDF vddf 0 {vdd}
VEN en 0 {vdd}
IIB ib 0 pwl(0 3u 3u 3u 3.01u 3.3u 9u 3.3u)
IIV iv 0 2u
IIK ik 0 0.5u
IIA ia 0 3u
VVC vc 0 0.7
EVI vint vc vstep 0 1
VSTEP vstep 0 pwl(0 0 6u 0 6.01u 10m 9u 10m)
VCMP vcmp 0 0.6
VMIX vmix 0 0.6
VAMP amp 0 0
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 ib en vddm 0 trokel_gaincell
xfol vint s2 floor iv en vddm 0 trokel_follower
xcmp rp rn ik ia vcmp en vddm 0 trokel_comparator
CWRP rp 0 10f
CWRN rn 0 10f
.save i(v.xf.vsp) i(v.xf.vsn) v(s2)
.control
set num_threads=1
let targets = vector(2)
let targets[0] = 0.03
let targets[1] = 0.17
let j = 0
while j < 2
  let lo = 0.3
  let hi = 1.3
  let k = 0
  while k < 20
    let mid = (lo + hi)/2
    alter VVC dc = mid
    op
    if v(s2) < targets[j]
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  alter VVC dc = (lo + hi)/2
  tran 2n 9u
  let icm = i(v.xf.vsp) + i(v.xf.vsn)
  let s2 = v(s2)
  if j = 0
    write stability_g0.raw icm s2
  else
    write stability_g30.raw icm s2
  end
  let j = j + 1
end
.endc
.end
