* powerdown: every enable low (WAKE low), VDD pin plus reference pins,
* average over 5-10 us of a transient (not an operating point)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
VENB enb 0 0
VPRE pre 0 0
VENL enl 0 0
VBST bst 0 0
VAMP amp 0 3.1623u
.save i(vddm) i(vpbc) i(vpbt) i(vpbk)
.control
set num_threads=1
tran 10n 10u
let itot = -i(vddm) + i(vpbc) + i(vpbt) + i(vpbk)
meas tran iavg avg itot from=5u to=10u
let idd_ua = iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
