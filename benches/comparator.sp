* comparator: the knee threshold seen at the output, at unity gain and at
* -30 dB (design review R1: it must not move with gain), and the
* comparator's current gain (R5). The gain cell, loaded by the filter input,
* feeds the comparator; S2 is set by a bench source by bisection for a
* 100 kHz gain of 0 dB (S2 = 0) and of -30 dB; a DC differential input
* current is swept and the output current i at which XA (positive) and XB
* (negative) cross half supply is the threshold. The attack current into
* VINT (held at 0.6 V) against the swept output current gives the gain:
* a_c = 0.8 * I_att over the output-current change from 10 % to 90 % of I_att.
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
IDC inn inp 0 ac 1
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 ib en vddm 0 trokel_gaincell
xcmp rp rn ik ia vint en vddm 0 trokel_comparator
CWRP rp 0 10f
CWRN rn 0 10f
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
* --- unity gain ---
alter VS2 dc = 0
dc IDC -3u 3u 2n
let vh = 0.5*v(vddm)[0]
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let xa = v(xcmp.xa)
let xb = v(xcmp.xb)
let iatt = abs(i(vint))
meas dc p0 find io when xa=vh rise=1
meas dc n0 find io when xb=vh fall=1
meas dc iamax max iatt
let a10 = 0.1*iamax
let a90 = 0.9*iamax
meas dc i10 find io when iatt=a10 rise=last
meas dc i90 find io when iatt=a90 rise=last
let a_c = 0.8*iamax/(i90 - i10)
let thr_pos_g0_ua = p0*1e6
let thr_neg_g0_ua = -n0*1e6
echo "thr_pos_g0_ua = $&thr_pos_g0_ua"
echo "thr_neg_g0_ua = $&thr_neg_g0_ua"
echo "a_c = $&a_c"
set p0v = "$&p0"
set n0v = "$&n0"
* --- -30 dB ---
alter VS2 dc = const.s30
dc IDC -90u 90u 50n
let vh = 0.5*v(vddm)[0]
let io = (i(v.xf.vsp)-i(v.xf.vsn))/2
let xa = v(xcmp.xa)
let xb = v(xcmp.xb)
meas dc p30 find io when xa=vh rise=1
meas dc n30 find io when xb=vh fall=1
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
.endc
.end
