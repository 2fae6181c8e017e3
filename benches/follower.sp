* follower: phase margin of the flipped follower's local loop, the follower alone
*
* The loop: MF1 (source S2) -> its drain Y -> MF2's gate YG -> S2. It is
* broken by a Tian probe (Tian et al., IEEE Circuits and Devices Magazine,
* 2001; as benches/stability.sp does in the whole macro): VPF, a 0 V source in
* the gate lead between the cell's pins YG (forward side, + terminal) and Y
* (return side), which the macro joins. Two .ac runs at each point: VPF's ac
* magnitude 1 (voltage injection), then 0 with a unit current pushed into Y by
* IFOI through the 0 V meter VFOI. With a = v(Y), b = v(YG) of the first run,
* c = i(VPF) and i = i(VFOI) of the second,
*     T = (a*(i + c) - b*c) / (b*c - a*c - b*i),
* the loop gain with the sign of a negative-feedback loop (measure/loopgain.py
* derives it). Margin = 180 deg + phase of T where |T| falls through 1,
* interpolated in log frequency; the least over the crossings and points.
*
* Points, found at each corner by bisection of the source VVI on VINT (the
* DC sweep printed first shows where they lie):
*   g0   the unity-gain floor: VINT where FLOOR trips (S2 a few mV above VSS),
*        where the integrator holds VINT
*   g30  S2 = 95 mV, about -30 dB of gain (G = exp(-S2/U_T) at the gain cell's
*        output devices, -30 dB at 3.45 U_T)
* A point whose loop gain stays below 1 at every frequency has no crossover:
* the deck says so and prints no margin for it; with no crossover at any
* point it prints no figure, so the row is not met by default.
*
* Fixture on S2, the gain cell as S2 sees it (spice/trokel_gaincell.sp): the
* sources of its output pairs, replicas and sense devices (M2a1/a2, M2b1/b2,
* M2ra/rb, M3a/b: eight nfet_01v8 units of 30/0.75) all sit on S2 and together
* feed 2*I_O + I_O + I_O = 10 uA into it at every gain (class A), which MF2
* sinks (spice/trokel_follower.sp). XFC is those eight units (m=8, the cell's
* W, L and source areas); a servo (BSV through LSV) sets their gates so that
* they carry 10 uA at DC, as the cell's common-mode loop does, while CSV holds
* the gates at AC ground, as the cell's gate nodes (~0.5 pF) do at the
* follower's crossover. So S2 sees the cell's current and its source
* conductance, 10 uA/(n U_T), about 0.3 mS, six times gm of MF1. An ideal
* 10 uA source in their place leaves that conductance out and puts S2's pole
* at gm1/C: 25 deg at tt (doc/failures.md). CCELL, 0.3 pF, is the cell's
* source capacitance as the follower's header estimates it; kept on top of
* the units' own junctions and gates, it counts them twice, on the safe side
* (more capacitance on S2 lowers its pole).
* Bias: the bias block sinks I_V = 2 uA out of the pin IV (IIV).
* Figures: follower_pm_deg (the row), follower_fc_mhz at that point, and
* per point follower_g0_pm_deg / follower_g30_pm_deg, *_fc_mhz, *_dc_db,
* vint_g0_v, vint_g30_v.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include spice/trokel_follower.sp
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VVI vint 0 0.8
IIV iv 0 2u
XFC fd gfc s2 0 sky130_fd_pr__nfet_01v8 w=30 l=0.75 m=8 as=8.7 ad=8.7 ps=60.6 pd=60.6
VMC vdd fd 0
BSV gsv 0 V = 0.6 + 1.2*tanh(1e8*(10u - i(vmc))/1.2)
LSV gsv gfc 1e6
CSV gfc 0 1
CCELL s2 0 0.3p
xfol vint s2 yf yg floor iv en vdd 0 trokel_follower
* probe: series source (+ forward, - return) and the current injection
VPF yg yf 0 dc 0 ac 0
IFOI 0 pfoi dc 0 ac 0
VFOI pfoi yf 0
.control
set num_threads=1
* scalars that outlive each analysis live in the constant plot: declared
* before the first one
let best = 1e9
let bestfc = 0
let anyfc = 0
let void = 0
let j = 0
let k = 0
let lo = 0
let hi = 0
let mid = 0
let short = 0
let vpt = 0
* where the points lie: S2, Y and FLOOR against VINT
dc VVI 0.3 1.2 0.025
print v(vint) v(s2) v(yf) v(floor) i(vmc)
while j < 2
* bisection of VINT: j = 0 FLOOR at half the supply, j = 1 S2 = 95 mV
  let lo = 0.2
  let hi = 1.4
  let k = 0
  while k < 30
    let mid = (lo + hi)/2
    alter VVI dc = mid
    op
    if j = 0
      let short = v(floor) - v(vdd)/2
    else
      let short = 0.095 - v(s2)
    end
    if short > 0
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  if j = 0
    set pt = g0
  else
    set pt = g30
  end
  if lo < 0.201
    echo "follower: point $pt not reached (VINT at the bottom of the range)"
    let j = j + 1
    continue
  end
  if hi > 1.399
    echo "follower: point $pt not reached (VINT at the top of the range)"
    let j = j + 1
    continue
  end
  let vpt = (lo + hi)/2
  alter VVI dc = vpt
  op
  let s2op = v(s2)
  let yop = v(yf)
  let flop = v(floor)
  echo "follower: point $pt: VINT = $&vpt V, S2 = $&s2op V, Y = $&yop V, FLOOR = $&flop V"
  echo "vint_{$pt}_v = $&vpt"
* voltage injection
  alter @vpf[acmag] = 1
  ac dec 40 10 10G
  set pv = $curplot
  let a = v(yf)
  let b = v(yg)
  alter @vpf[acmag] = 0
* current injection
  alter @ifoi[acmag] = 1
  ac dec 40 10 10G
  alter @ifoi[acmag] = 0
  let c = i(vpf)
  let ii = i(vfoi)
  let av = {$pv}.a
  let bv = {$pv}.b
  let t = (av*(ii + c) - bv*c)/(bv*c - av*c - bv*ii)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let f = real(frequency)
  let n = length(f)
  let dc0 = tdb[0]
  let ph0 = tph[0]
  echo "follower_{$pt}_dc_db = $&dc0"
  let bad = 0
  if abs(ph0) > 90
    echo "follower: point $pt: phase of T at the lowest frequency is $&ph0 deg: not a negative-feedback loop, no margin"
    let bad = 1
  end
  let ntop = tdb[n - 1]
  if ntop >= 0
    echo "follower: point $pt: loop gain still $&ntop dB at the top of the sweep, no margin"
    let bad = 1
  end
  let pm = 1e9
  let fc = 0
  let m = 0
  while m < n - 1
    let d0 = tdb[m]
    let d1 = tdb[m + 1]
    if d0 >= 0
      if d1 < 0
        let x = d0/(d0 - d1)
        let lf0 = log10(f[m])
        let lf1 = log10(f[m + 1])
        let fx = 10^(lf0 + x*(lf1 - lf0))
        let p0 = tph[m]
        let p1 = tph[m + 1]
        let pmx = 180 + p0 + x*(p1 - p0)
        echo "follower: point $pt: |T| falls through 1 at $&fx Hz, margin $&pmx deg"
        if pmx < pm
          let pm = pmx
          let fc = fx
        end
      end
    end
    if d0 < 0
      if d1 >= 0
        let x = d0/(d0 - d1)
        let lf0 = log10(f[m])
        let lf1 = log10(f[m + 1])
        let fx = 10^(lf0 + x*(lf1 - lf0))
        let p0 = tph[m]
        let p1 = tph[m + 1]
        let pmx = 180 + p0 + x*(p1 - p0)
        echo "follower: point $pt: |T| rises through 1 at $&fx Hz, margin $&pmx deg"
        if pmx < pm
          let pm = pmx
          let fc = fx
        end
      end
    end
    let m = m + 1
  end
  if bad = 0
    if fc = 0
      let peak = vecmax(tdb)
      echo "follower: point $pt: loop gain below 1 at every frequency (peak $&peak dB): no crossover, no margin"
    else
      let fcm = fc/1e6
      echo "follower_{$pt}_pm_deg = $&pm"
      echo "follower_{$pt}_fc_mhz = $&fcm"
      let anyfc = 1
      if pm < best
        let best = pm
        let bestfc = fcm
      end
    end
  end
  let j = j + 1
end
if anyfc = 1
  echo "follower_pm_deg = $&best"
  echo "follower_fc_mhz = $&bestfc"
else
  echo "follower: no point with a crossover: no follower_pm_deg"
end
.endc
.end
