* attack_quiet: attack after a quiet period. The input sits 10 dB below the
* knee until t = 60 us (the loop rests on the unity-gain floor, where only
* the hold current and leakage act on VINT), then steps to knee +30 dB at a
* zero crossing; time to within 2 dB of final (measure/settle.py)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 pwl(0 0.31623u 60u 0.31623u 60.000001u 31.623u 100u 31.623u)
.save v(xdut.s2) i(v.xf.vsp) i(v.xf.vsn) v(xdut.vint)
.control
set num_threads=1
tran 10n 100u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
let s2 = v(xdut.s2)
let vint = v(xdut.vint)
write attack_quiet.raw iout s2 vint
.endc
.end
