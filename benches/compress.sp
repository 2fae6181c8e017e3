* compress: settled output peak against the 1 uA knee at knee +0, +10, +20, +30 dB
* 500 kHz tone, input steps up at zero crossings (t = 40, 70, 100 us); the
* error is the worst half-cycle peak of |i| over the last 4 cycles of each
* segment (measure/compress.py); headroom_v = min(OUTP, OUTN - S2); mixdc_na
* the DC of the mixer's 100 kOhm into INP or INN over the same windows.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 pwl(0 1u 40u 1u 40.000001u 3.1623u 70u 3.1623u 70.000001u 10u 100u 10u 100.000001u 31.623u 130u 31.623u)
.save v(xdut.s2) v(outp) v(outn) v(xdut.rp) v(xdut.rn) i(v.xf.vsp) i(v.xf.vsn) v(xdut.vint)
.save i(v.xmix.vmp) i(v.xmix.vmn)
.control
set num_threads=1
tran 10n 130u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
let s2 = v(xdut.s2)
let vint = v(xdut.vint)
let rp = v(xdut.rp)
let rn = v(xdut.rn)
let mixp = -i(v.xmix.vmp)
let mixn = -i(v.xmix.vmn)
write compress.raw iout v(outp) v(outn) s2 vint rp rn mixp mixn
.endc
.end
