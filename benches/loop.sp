* loop: the whole loop from start (bias, preset, boost, run), input 15 dB above the knee
* err_db = worst half-cycle peak of |i| against the knee over the last 4 cycles (measure/compress.py)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 5.6234u
.save v(xdut.s2) i(v.xf.vsp) i(v.xf.vsn) v(xdut.vint)
.control
set num_threads=1
tran 10n 50u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
let s2 = v(xdut.s2)
let vint = v(xdut.vint)
write loop.raw iout s2 vint
.endc
.end
