* bandwidth: gain cell alone, loaded by the filter input and the comparator,
* fed by the mixer fixture; S2 is set by a bench source for a low-frequency
* gain of -atten_db (bisection at 100 kHz), then the -3 dB frequency of
* i_out/i_in by .ac
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param atten_db=0
.csparam atten_cs = {atten_db}
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/fixtures.sp
VDDM vddm 0 {vdd}
VDDF vddf 0 {vdd}
VEN en 0 {vdd}
VS2 s2 0 0
IIB ib 0 2.5u
IIK ik 0 0.5u
IIA ia 0 3u
VINT vint 0 0.6
VMIX vmix 0 0.6
VAMP amp 0 0
IAC inn inp 0 ac 1
* no transient here: couple the mixer's 100 kOhm with a long time constant
xmix inp inn amp vmix trokel_mixer tdc=1
xf outp outn vddf trokel_filter
xgc inp inn outp outn rp rn s2 cms cms xa xa xb xb ib en vddm 0 trokel_gaincell
xcmp rp rn ik ia vint fire 0 0 en cmr cmr ga ga vddm 0 trokel_comparator
CWRP rp 0 10f
CWRN rn 0 10f
.control
set num_threads=1
let target = -atten_cs
let lo = 0
let hi = 0.4
let k = 0
if target < -0.01
  while k < 24
    let mid = (lo + hi)/2
    alter VS2 dc = mid
    ac lin 1 100k 100k
    let g = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2))
    if g > target
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  alter VS2 dc = (lo + hi)/2
end
ac dec 40 100k 1G
let gdb = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2))
meas ac g0 find gdb at=100k
let lim = g0 - 3
* first fall through g0 - 3 dB, interpolated in log frequency; if the gain
* never falls that far below 1 GHz (capacitive feedthrough holds it up at
* high attenuation), 1000 MHz is printed as a lower bound and said so
let fr = real(frequency)
let n = length(fr)
let f3 = 1e9
let found = 0
let k = 1
while k < n
  if found = 0
    if gdb[k] < lim
      let a = (gdb[k-1] - lim)/(gdb[k-1] - gdb[k])
      let f3 = exp(ln(fr[k-1]) + a*(ln(fr[k]) - ln(fr[k-1])))
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo "bandwidth: no -3 dB point below 1 GHz; 1000 MHz is a lower bound"
end
let f3db_mhz = f3/1e6
let vc = v(s2)[0]
echo "bandwidth: atten_db = $&atten_cs, gain at 100 kHz $&g0 dB, S2 = $&vc V"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
