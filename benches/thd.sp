* thd: output at the knee in compression, input 20 dB above it, 500 kHz
* FFT of the last 10 periods (60-80 us) of i (measure/thd.py)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 10u
.save i(v.xf.vsp) i(v.xf.vsn)
.control
set num_threads=1
tran 5n 80u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
write thd.raw iout
.endc
.end
