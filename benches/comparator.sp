* comparator: the knee threshold seen at the output, at unity gain and at
* -30 dB (design review R1: it must not move with gain), the comparator's
* current gain (R5) and its shortest attack pulse at the knee (R23).
* The gain cell, loaded by the filter input, feeds the comparator; S2 is set
* by a bench source, 0 for unity gain and by bisection for a 100 kHz gain
* of -30 dB; VINT is held at 0.6 V by a bench source that reads the attack
* current. The DC reference is held at zero correction (VD tied to VR by a
* bench source on the inner nodes), so these are the static thresholds
* without the loop's balancing.
*   thr_pos_g0_ua, thr_neg_g0_ua  output current i at which the attack
*     current reaches 10 % of its saturated value, each polarity, unity gain
*   thr_pos_g30_ua, thr_neg_g30_ua  the same at -30 dB
*   knee_shift_db  worse polarity's move between unity and -30 dB
*   a_c  0.8 * I_att over the output-current change from 10 % to 90 % of the
*     saturated attack current (the lower of the two polarities), unity gain
*   rest_na  attack current into VINT at zero input, unity gain (the bleed
*     of the attack diode less its copy taken back at AT), nA
*   pulse_ns  width at half height of the attack-current pulse for a 500 kHz
*     tone 3 dB above the positive threshold, unity gain (the positive peak
*     at 4.5 us of a 6 us run)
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
BIA ia 0 I=3u*(temper+273.15)/300.15
VINT vint 0 0.6
VMIX vmix 0 0.6
VAMP amp 0 0
IDC inn inp 0 ac 1
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 cms cms xa xa xb xb ib en vddm 0 trokel_gaincell
xcmp rp rn ik ia vint fire 0 0 en cmr cmr ga ga vddm 0 trokel_comparator
CWRP rp 0 10f
CWRN rn 0 10f
VFD xcmp.vd xcmp.vr 0
.control
set num_threads=1
* --- S2 for -30 dB, by bisection at 100 kHz (loop vectors in the const plot) ---
let lo = 0
let hi = 0.4
let k = 0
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
setplot const
let s30 = (lo + hi)/2
* --- unity gain: a 50 nA sweep finds the saturated current, the rest
* current and each polarity's band; 5 nA sweeps on the same grid then read
* the thresholds (every DC point falls back to gmin stepping, so the fine
* steps cover the two bands only) ---
alter VS2 dc = 0
dc IDC -3u 3u 50n
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let iatt = i(vint)
meas dc iamax max iatt
meas dc irest find iatt at=0
let a10 = 0.1*iamax
let a90 = 0.9*iamax
meas dc sp10 when iatt=a10 rise=last
meas dc sp90 when iatt=a90 rise=last
meas dc sn10 when iatt=a10 fall=1
meas dc sn90 when iatt=a90 fall=1
let rest_na = irest*1e9
echo "rest_na = $&rest_na"
let plo = -3u + 5n*floor((sp10 - 150n + 3u)/5n)
let phi = -3u + 5n*floor((sp90 + 150n + 3u)/5n)
let nlo = -3u + 5n*floor((sn90 - 150n + 3u)/5n)
let nhi = -3u + 5n*floor((sn10 + 150n + 3u)/5n)
set a10v = "$&a10"
set a90v = "$&a90"
set iamv = "$&iamax"
set plov = "$&plo"
set phiv = "$&phi"
set nlov = "$&nlo"
set nhiv = "$&nhi"
dc IDC $plov $phiv 5n
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let iatt = i(vint)
let a10 = $a10v
let a90 = $a90v
meas dc p10 find io when iatt=a10 rise=last
meas dc p90 find io when iatt=a90 rise=last
set p10v = "$&p10"
set p90v = "$&p90"
dc IDC $nlov $nhiv 5n
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let iatt = i(vint)
let a10 = $a10v
let a90 = $a90v
meas dc n10 find io when iatt=a10 fall=1
meas dc n90 find io when iatt=a90 fall=1
let p10 = $p10v
let p90 = $p90v
let ap = 0.8*$iamv/(p90 - p10)
let an = 0.8*$iamv/(n10 - n90)
let a_c = ap
if an < ap
  let a_c = an
end
let thr_pos_g0_ua = p10*1e6
let thr_neg_g0_ua = -n10*1e6
echo "thr_pos_g0_ua = $&thr_pos_g0_ua"
echo "thr_neg_g0_ua = $&thr_neg_g0_ua"
echo "a_c = $&a_c"
set p0v = "$&p10"
set n0v = "$&n10"
* --- -30 dB: a 1 uA sweep, then 100 nA sweeps on the same grid across
* each polarity's 10 % point ---
alter VS2 dc = const.s30
dc IDC -90u 90u 1u
let iatt = i(vint)
meas dc iamax30 max iatt
let b10 = 0.1*iamax30
meas dc sb_p when iatt=b10 rise=last
meas dc sb_n when iatt=b10 fall=1
let qlo = -90u + 100n*floor((sb_p - 2u + 90u)/100n)
let qhi = -90u + 100n*floor((sb_p + 2u + 90u)/100n)
let rlo = -90u + 100n*floor((sb_n - 2u + 90u)/100n)
let rhi = -90u + 100n*floor((sb_n + 2u + 90u)/100n)
set b10v = "$&b10"
set qlov = "$&qlo"
set qhiv = "$&qhi"
set rlov = "$&rlo"
set rhiv = "$&rhi"
dc IDC $qlov $qhiv 100n
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let iatt = i(vint)
let b10 = $b10v
meas dc p30 find io when iatt=b10 rise=last
set p30v = "$&p30"
dc IDC $rlov $rhiv 100n
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let iatt = i(vint)
let b10 = $b10v
meas dc n30 find io when iatt=b10 fall=1
let p30 = $p30v
let thr_pos_g30_ua = p30*1e6
let thr_neg_g30_ua = -n30*1e6
let sp = abs(20*log10(p30/$p0v))
let sn = abs(20*log10(n30/$n0v))
let knee_shift_db = sp
if sn > sp
  let knee_shift_db = sn
end
echo "thr_pos_g30_ua = $&thr_pos_g30_ua"
echo "thr_neg_g30_ua = $&thr_neg_g30_ua"
echo "knee_shift_db = $&knee_shift_db"
* --- pulse at the knee: a tone 3 dB above the positive threshold, unity gain ---
alter VS2 dc = 0
alter IDC dc = 0
let amp = 1.413*$p0v
alter VAMP dc = amp
tran 2n 6u
let iatt = i(vint)
meas tran pk1 max iatt from=4u to=5.4u
let h1 = 0.5*pk1
meas tran r1 when iatt=h1 rise=1 from=4u to=5.4u
meas tran f1 when iatt=h1 fall=1 from=4u to=5.4u
let pulse_ns = (f1 - r1)*1e9
echo "pulse_ns = $&pulse_ns"
.endc
.end
