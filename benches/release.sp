* release: 25 dB step down, knee +30 dB to knee +5 dB, at the zero crossing t = 20 us
* time to within 2 dB of final (measure/settle.py)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 pwl(0 31.623u 20u 31.623u 20.000001u 1.7783u 100u 1.7783u)
.save v(xdut.s2) i(v.xf.vsp) i(v.xf.vsn) v(xdut.vint)
.control
set num_threads=1
tran 10n 100u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
let s2 = v(xdut.s2)
let vint = v(xdut.vint)
write release.raw iout s2 vint
.endc
.end
