* comparator_block: trokel_comparator alone.
* Drive: the gain cell's replica sinks I_A = 1.5 uA + d/2 from RP and I_B = 1.5 uA - d/2
* from RN (cascoded sinks: full current above 0.2 V, 15 fF and 50 MOhm per side), d in uA;
* the bias block's sinks 0.5 uA from IK and 1 uA from IA (same form); VINT carries 20 pF
* and is held by a clamp source through the ammeter VMV (0.8 V; 1.4 V and 0.35 V while
* firing). 0-4 us power-down (EN low, reference sinks off), 4-10 us bias stage (EN low,
* sinks on), EN high from 10 us; 8-18 us a 500 kHz tone of 0.7 uA peak (below the knee).
*   d: 20-145 us 0 -> +2 uA (16 nA/us), hold; 165-290 us back to 0, hold; 300-425 us
*      0 -> -2 uA, hold; 435-560 us back to 0; 570-600 us steps 0 <-> +-1.2 uA and
*      +-0.8 -> +-1.2 uA (10 ns edges); 600-680 us a 500 kHz tone whose peak grows from
*      0.9 to 1.3 uA (0.01 uA a cycle).
* Figures (name = number):
*   thr_pos_ua, thr_neg_ua  |I_A - I_B| (ammeters) where the current into VINT reaches half
*                           of I_att on the rising and falling ramp
*   iatt_ua      current into VINT while firing (d = +2 uA, VINT 0.8 V)
*   ioff_na      current into VINT while not firing (d = 0)
*   delay_ns     worse polarity of: drive steps from 0.2 uA below to 0.2 uA above the knee,
*                time from the drive crossing thr_pos/thr_neg to half I_att into VINT
*   idd_ua       VDD current at d = 0 less I_att (steered to VSS) and less I_A + I_B (the
*                replica's own current, which this block sources)
*   gain         0.8 I_att over the input overdrive between 10% and 90% of I_att on the ramp
*                (worse polarity), a current gain
* Also printed: delay_rest_ns (steps 0 -> +-1.2 uA), thr_tone_ua (tone peak at the first
* firing), iatt_hi_ua / iatt_lo_ua (VINT at 1.4 V / 0.35 V), rel_pos_ua (release on the
* falling ramp), idd_total_ua, idd_off_na (power-down), idd_bias_ua and ioff_en_na (EN low,
* references on), wake_q_fc (charge into VINT in the 4 us after EN rises, tone below the
* knee), rp_min_v / rp_max_v (RP and RN over the run).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.include spice/trokel_comparator.sp
.param vdd=1.8

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
VDD vdd 0 {vdd}
VEN en0 0 PWL(0 0 10u 0 10.002u {vdd})
REN en0 en 1k
CEN en 0 5f
* d in uA (differential I_A - I_B)
VPW pw 0 PWL(0 0 20u 0 145u 2.0 165u 2.0 290u 0 300u 0 425u -2.0 435u -2.0 560u 0 570u 0
+ 570.01u 1.2 573u 1.2 573.01u 0 576u 0 576.01u -1.2 579u -1.2 579.01u 0
+ 582u 0 582.01u 0.8 585u 0.8 585.01u 1.2 588u 1.2 588.01u 0
+ 591u 0 591.01u -0.8 594u -0.8 594.01u -1.2 597u -1.2 597.01u 0)
BDD dd 0 V = v(pw) + u(time-600u)*(0.9+0.4*(time-600u)/80u)*sin(3.14159265e6*(time-600u))
+ + u(time-8u)*u(18u-time)*0.7*sin(3.14159265e6*(time-8u))
* reference sinks on from 4 us
VREF ref 0 PWL(0 0 4u 0 4.1u 1)
* replica outputs of the gain cell: cascoded sinks
CRP RP 0 15f
CRN RN 0 15f
VMA RP sa 0
VMB RN sb 0
BSA sa 0 I = (1.5u + 0.5u*v(dd))*(1-exp(-max(v(sa),0)/0.05))
BSB sb 0 I = (1.5u - 0.5u*v(dd))*(1-exp(-max(v(sb),0)/0.05))
RSA sa 0 50Meg
RSB sb 0 50Meg
* bias block sinks
VMK IK sk 0
BSK sk 0 I = 0.5u*v(ref)*(1-exp(-max(v(sk),0)/0.05))
CIK IK 0 10f
VMT IA st 0
BST st 0 I = 1u*v(ref)*(1-exp(-max(v(st),0)/0.05))
CIA IA 0 10f
* integrating capacitor and clamp
CINT VINT 0 20p
VMV VINT vc 0
VC vc 0 PWL(0 0.8 150u 0.8 150.01u 1.4 154u 1.4 154.01u 0.35 158u 0.35 158.01u 0.8)
XDUT RP RN IK IA VINT en vdd 0 trokel_comparator
.save i(vma) i(vmb) i(vmv) i(vdd) v(rp) v(rn) v(dd)
.control
set num_threads=1
tran 2n 680u 0 20n
let di = i(vma) - i(vmb)
let iin = i(vma) + i(vmb)
* sentinels: a failed measure keeps these values
let iatt = 0
let tp = -1
let tn = -1
let tp10 = -1
let tp90 = -1
let tn10 = -1
let tn90 = -1
let tpr = -1
let s1x = -1
let s1o = -1
let s2x = -1
let s2o = -1
let s3x = -1
let s3o = -1
let s4x = -1
let s4o = -1
let ttone = -1
meas tran iatt avg i(vmv) from=146u to=149u
meas tran iatt_hi avg i(vmv) from=152u to=154u
meas tran iatt_lo avg i(vmv) from=156u to=158u
meas tran ioff avg i(vmv) from=292u to=300u
meas tran idd_rest avg i(vdd) from=292u to=300u
meas tran iin_rest avg iin from=292u to=300u
meas tran idd_off avg i(vdd) from=2u to=4u
meas tran idd_bias avg i(vdd) from=7u to=10u
meas tran ioff_en avg i(vmv) from=7u to=10u
meas tran wake_q integ i(vmv) from=10u to=14u
meas tran rpmin min v(rp) from=20u to=680u
meas tran rpmax max v(rp) from=20u to=680u
meas tran rnmin min v(rn) from=20u to=680u
meas tran rnmax max v(rn) from=20u to=680u
let h = iatt/2
let h10 = iatt*0.1
let h90 = iatt*0.9
meas tran tp when i(vmv)=h rise=1 from=20u to=145u
meas tran tp10 when i(vmv)=h10 rise=1 from=20u to=145u
meas tran tp90 when i(vmv)=h90 rise=1 from=20u to=145u
meas tran tpr when i(vmv)=h fall=1 from=165u to=290u
meas tran tn when i(vmv)=h rise=1 from=300u to=425u
meas tran tn10 when i(vmv)=h10 rise=1 from=300u to=425u
meas tran tn90 when i(vmv)=h90 rise=1 from=300u to=425u
if iatt < 0.1e-6 or tp < 0 or tn < 0 or tp10 < 0 or tp90 < 0 or tn10 < 0 or tn90 < 0 or tpr < 0
  echo "comparator_block: no firing on the ramps (iatt = $&iatt)"
  quit
end
meas tran thrp find di at=tp
meas tran thrn find di at=tn
meas tran thrpr find di at=tpr
meas tran dp10 find di at=tp10
meas tran dp90 find di at=tp90
meas tran dn10 find di at=tn10
meas tran dn90 find di at=tn90
let thp = thrp
let thn = thrn
* steps around the knee (+-0.2 uA) and from rest
meas tran s3x when di=thp rise=1 from=584u to=586u
meas tran s3o when i(vmv)=h rise=1 from=584u to=588u
meas tran s4x when di=thn fall=1 from=593u to=595u
meas tran s4o when i(vmv)=h rise=1 from=593u to=597u
meas tran s1x when di=thp rise=1 from=569u to=571u
meas tran s1o when i(vmv)=h rise=1 from=569u to=573u
meas tran s2x when di=thn fall=1 from=575u to=577u
meas tran s2o when i(vmv)=h rise=1 from=575u to=579u
meas tran ttone when i(vmv)=h rise=1 from=600u to=680u
if s1x < 0 or s1o < 0 or s2x < 0 or s2o < 0 or s3x < 0 or s3o < 0 or s4x < 0 or s4o < 0
  echo "comparator_block: a step did not fire"
  quit
end
let thr_pos_ua = thrp*1e6
let thr_neg_ua = -thrn*1e6
let rel_pos_ua = thrpr*1e6
let iatt_ua = iatt*1e6
let iatt_hi_ua = iatt_hi*1e6
let iatt_lo_ua = iatt_lo*1e6
let ioff_na = ioff*1e9
let d3 = s3o - s3x
let d4 = s4o - s4x
let delay_ns = 1e9*d3
if d4 > d3
  let delay_ns = 1e9*d4
end
let d1 = s1o - s1x
let d2 = s2o - s2x
let delay_rest_ns = 1e9*d1
if d2 > d1
  let delay_rest_ns = 1e9*d2
end
let idd_total_ua = -idd_rest*1e6
let idd_ua = idd_total_ua - iatt_ua - iin_rest*1e6
let idd_off_na = -idd_off*1e9
let idd_bias_ua = -idd_bias*1e6
let wake_q_fc = wake_q*1e15
let ioff_en_na = ioff_en*1e9
let wp = dp90 - dp10
let wn = dn10 - dn90
let w = wp
if wn > wp
  let w = wn
end
if w < 1e-15
  let w = 1e-15
end
let gain = 0.8*iatt/w
let rp_min_v = rpmin
if rnmin < rpmin
  let rp_min_v = rnmin
end
let rp_max_v = rpmax
if rnmax > rpmax
  let rp_max_v = rnmax
end
echo "thr_pos_ua = $&thr_pos_ua"
echo "thr_neg_ua = $&thr_neg_ua"
echo "iatt_ua = $&iatt_ua"
echo "ioff_na = $&ioff_na"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "gain = $&gain"
echo "delay_rest_ns = $&delay_rest_ns"
if ttone > 0
  let thr_tone_ua = 0.9 + 0.4*(ttone - 600e-6)/80e-6
  echo "thr_tone_ua = $&thr_tone_ua"
else
  echo "comparator_block: the tone did not fire up to 1.3 uA"
end
echo "rel_pos_ua = $&rel_pos_ua"
echo "iatt_hi_ua = $&iatt_hi_ua"
echo "iatt_lo_ua = $&iatt_lo_ua"
echo "idd_total_ua = $&idd_total_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_bias_ua = $&idd_bias_ua"
echo "ioff_en_na = $&ioff_en_na"
echo "wake_q_fc = $&wake_q_fc"
echo "rp_min_v = $&rp_min_v"
echo "rp_max_v = $&rp_max_v"
.endc
.end
