tests/cases/loop_tian.raw: made by  cd tests/cases && ngspice -b make_loop.sp
* A loop of known gain broken by a Tian probe as benches/stability.sp breaks
* the cells' loops (tests/test_loopgain.py):
*   forward side X2: 100k || 1p; G1 (1 mS) into N1: 10k || 2p; G2 (1 mS) sinks
*   from the return side X1: 50k || 100p; X1 and X2 joined through VPR (0 V).
*   T = g1*g2*Z1*Zx, Z1 = 10k || 2p, Zx = 100k || 50k || 101p:
*   333 at low frequency, poles at 47.3 kHz and 7.96 MHz.
* The probe VPR (+ on X2, - on X1) sits inside the subcircuit; the current
* is injected into X1 by a top-level source through the meter VII. Vectors
* as the bench writes them: cmv_* with VPR's ac magnitude 1, cmi_* with
* 1 A into X1.
.subckt loop
RI x2 0 100k
CI x2 0 1p
G1 0 n1 x2 0 1m
R1 n1 0 10k
C1 n1 0 2p
G2 x1 0 n1 0 1m
RO x1 0 50k
CO x1 0 100p
VPR x2 x1 dc 0 ac 0
.ends
xl loop
III 0 pii dc 0 ac 0
VII pii xl.x1 0
.save v(xl.x1) v(xl.x2) i(v.xl.vpr) i(vii)
.control
set num_threads=1
alter @v.xl.vpr[acmag] = 1
ac dec 10 1k 1G
let cmv_fwd = v(xl.x2)
let cmv_ret = v(xl.x1)
let cmv_ip = i(v.xl.vpr)
let cmv_ii = i(vii)
write loop_tian.raw cmv_fwd cmv_ret cmv_ip cmv_ii
alter @v.xl.vpr[acmag] = 0
alter @iii[acmag] = 1
ac dec 10 1k 1G
let cmi_fwd = v(xl.x2)
let cmi_ret = v(xl.x1)
let cmi_ip = i(v.xl.vpr)
let cmi_ii = i(vii)
set appendwrite
write loop_tian.raw cmi_fwd cmi_ret cmi_ip cmi_ii
.endc
.end
