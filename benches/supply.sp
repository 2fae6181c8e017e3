* supply: VDD pin plus the three reference pins, whole loop at unity gain
* (input 10 dB below the knee), average over 30-40 us after the start.
* Also floor_gain_db: the gain that the limiter leaves below the knee,
* half the output peak-to-peak over the input amplitude, 36-40 us.
* Then the same run at knee +30 dB (full attenuation), for the datasheet:
* idd_full_ua, the supply when the class-A input pair carries I_O/G (no row).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 0.31623u
.save i(vddm) i(vpbc) i(vpbt) i(vpbk) v(xdut.s2) i(v.xf.vsp) i(v.xf.vsn)
.control
set num_threads=1
tran 10n 40u
let itot = -i(vddm) + i(vpbc) + i(vpbt) + i(vpbk)
meas tran iavg avg itot from=30u to=40u
meas tran s2max max v(xdut.s2) from=30u to=40u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
meas tran ipk max iout from=36u to=40u
meas tran imn min iout from=36u to=40u
let floor_gain_db = 20*log10((ipk - imn)/2/0.31623e-6)
echo "floor_gain_db = $&floor_gain_db"
if s2max > 0.01
  echo "supply: not at unity gain, s2 reaches $&s2max V"
else
  let idd_ua = iavg*1e6
  echo "idd_ua = $&idd_ua"
end
alter vamp dc = 31.623u
tran 10n 40u
let itot = -i(vddm) + i(vpbc) + i(vpbt) + i(vpbk)
meas tran iavgf avg itot from=30u to=40u
let idd_full_ua = iavgf*1e6
echo "idd_full_ua = $&idd_full_ua"
.endc
.end
