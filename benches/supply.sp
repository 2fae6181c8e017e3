* supply: VDD pin plus the three reference pins, whole loop at unity gain
* (input 10 dB below the knee), average over 30-40 us after the start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
VAMP amp 0 0.31623u
.save i(vddm) i(vpbc) i(vpbt) i(vpbk) v(xdut.s2)
.control
set num_threads=1
tran 10n 40u
let itot = -i(vddm) + i(vpbc) + i(vpbt) + i(vpbk)
meas tran iavg avg itot from=30u to=40u
meas tran s2max max v(xdut.s2) from=30u to=40u
if s2max > 0.01
  echo "supply: not at unity gain, s2 reaches $&s2max V"
else
  let idd_ua = iavg*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
