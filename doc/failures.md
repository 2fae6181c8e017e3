# Design failures met on the way

Each entry: what failed, in which run, its cause, and the fix.

## Follower floor flag stuck high at ss, 1.62 V, -40 C
- Run: gain cell and follower, DC sweep of VINT at ss -40 C (block run).
- Seen: FLOOR = 1 over the whole VINT range.
- Cause: the flag was a skewed inverter on Y; with pfet_01v8 |VT| = 1.12 V
  and 1.62 V supply, its pull-up was off at Y = 0.74 V (normal operation), so
  the inverter read Y as high.
- Fix: a current comparison. A 2 uA copy of I_V pulls FLB up against a
  narrow, long nfet on Y that reaches 2 uA only at Y ~ 1.1 V; MF2 made wide
  (40/0.5) so that S2 is within 2 mV of VSS when the flag trips. FLOOR then
  tripped at S2 = 1-2 mV at tt, ss -40 C, ff 85 C and ss 85 C (since lowered,
  "S2 left 1.4-2.4 mV above VSS at the unity-gain floor" below).

## Bias mirrors too slow to start in the 1 us bias stage
- Run: bias, follower, integrator and gain cell, wake-up transient at tt.
- Seen: 0.9 us after EN_BIAS the follower's I_V had not started; S2 sat at
  0.41 V with VINT at 0.53 V.
- Cause: the PTAT mirror's gate node carried 162 units of 2/4 (11 pF of gate)
  fed by 1 uA: 3.6 us to charge.
- Fix: units of 0.5/1 (8 units in the diode, 81 in all, ~0.35 pF).

## Preset too slow through a resistor-degenerated replica
- Run: the same wake-up transient at tt.
- Cause: the follower replica's source stood on the PTAT resistor itself,
  so the preset transient flowed through 42 kOhm (time constant ~1 us).
- Fix: the resistor's drop is copied onto VP by a flipped follower that sinks
  the transient; VINT now reaches PREF within the bias stage.

## Preset switch dead zone at ss, 1.62 V, -40 C
- Run: the wake-up transient at ss -40 C.
- Seen: VINT only reached 0.92 V of 0.77 V target after 1 us.
- Cause: standard-VT transmission gate: neither half conducts at 0.9 V with
  a 1.62 V gate drive at ss cold.
- Fix: nfet_01v8_lvt and pfet_01v8_lvt switches.

## Power-down current 79 uA, then 7.4 uA at ff 85 C
- Run: `signoff sim signoff/trokel.toml powerdown` at tt and ff_hot.
- Cause 1: in power-down the follower pulled Y to VDD while VINT was at VDD,
  so MF1 and MF2 conducted from VDD to VSS.
- Fix 1: Y is held at VSS and the flag node high in power-down.
- Cause 2: the mixer's DC level (through its 100 kOhm) kept the gain cell's
  input gates at ~0.5 V, so M2/M2' passed current from the comparator's
  diodes and the filter into S2.
- Fix 2: the input gates are pulled to VSS in power-down.

## Output glitch at wake-up
- Run: `signoff sim signoff/trokel.toml wakeup --corner tt`.
- Seen: a 0.6 uA spike in the first half period after WAKE, so the wake-up
  measure refused the run (the output did not start 10 dB below final).
- Cause: in power-down S2 sat at VSS, so the gain cell woke at unity gain
  while its class-A bias was still starting, and the tone clipped at its
  input.
- Fix: S2 is held at VDD in power-down (MF1's drain opened by a series switch
  so that no path conducts), and the follower is enabled with EN_LOOP, after
  the bias stage: the gain comes up from zero, never through unity.

## Boosted release started late, then too short at ss 85 C
- Run: wakeup at tt, then `signoff run` (ss_hot 13.9 us against 10 us).
- Cause 1: the release mirror (IR) was enabled with EN_LOOP; its 0.6 pF of
  gate at 125 nA took about 1 us of the 3 us boost window to start.
- Fix 1: IR is enabled from the bias stage (the preset outweighs it there).
- Cause 2: at ss 85 C the preset lands about 0.24 V of VINT above the final
  gain; 3 us at 8 x I_rel covers 0.17 V.
- Fix 2: N_BOOST = 20 cycles (5 us; plan 12). With I_boost = 8 x I_rel the
  loop holds the output within 2 dB of the knee when the boost outlasts the
  gain change (R9). Wake-up is now 5.7-6.6 us at the four corners.

## Gain cell common-mode loop underdamped at unity gain
- Run: `signoff sim signoff/trokel.toml stability --corner tt`.
- Seen: 48 % overshoot of the output pair's common mode on a reference step
  at unity gain (phase margin about 25 deg by the second-order estimate).
- Cause: 0.2 pF on CMS left the loop's crossing near the input and mirror
  poles (~20 MHz) at the highest loop gain (G = 1, gm3/gm1 = 0.5).
- Fix: 1.25 pF MIM on CMS; and 72 fF on the follower's Y for the follower
  loop (49 deg before). Now 64-72 deg and 61-63 deg at the four corners.

## Compression with mismatch: 2-6 dB at tt (first comparator; superseded)
- Run: `signoff sim signoff/trokel.toml compress --samples 8` (8 seeds, tt).
- Seen: the worst half-cycle peak 3-6 dB under the knee; at nominal tt it is
  +0.65 dB. Both half-cycle peaks sit low in most samples.
- Cause (DC sweep of the gain cell and the attempt-1 comparator below with
  the kit's mismatch, six seeds): the knee threshold referred to the output spreads from 0.57 to
  1.19 uA between polarities and samples (sigma about 0.17 uA), and the
  output's differential DC offset is sigma ~0.085 uA. Both come from the
  15/0.5 unit devices (7.5 um^2): the replica M2' is one unit a side, and
  I_O = 3 uA is three times the knee, so a 4-5 % unit ratio error is 0.1 uA
  of signal. The loop holds the lower of the two thresholds, so the error is
  one-sided. With those comparator sizes the static threshold was also
  0.86 uA at nominal tt; with the restored sizes it is 1.02 uA at unity and
  1.01 uA at -30 dB (`benches/comparator.sp`, tt), and the release ripple
  lifts the settled peak to +0.65 dB.
- Attempt 1: comparator mirrors enlarged to 16 um^2 (8/2 lvt, 4/4 nfet):
  worst 6.0 dB, no sample inside 2 dB; and at ss_cold the loop then settled
  2.6-2.8 dB under the knee (attack, release, wakeup and loop benches), so
  the 4 um^2 units were restored.
- Attempt 2: gain-cell units doubled in area (21/0.7): worst 5.2 dB, and the
  unity-gain bandwidth fell to 14.9 MHz at ss_hot; reverted.
- Attempt 3: a second comparator design, with level-shifted pfet input
  diodes of 1/7 units and low-impedance current-comparator decision nodes
  (threshold sigma 3.2-3.6 % of the knee alone, 39-49 ns), tried in the
  whole loop: nominal compress 1.35 dB at tt and 1.64 dB at ff_hot (slower
  decision, more overshoot), with mismatch 1.2-7.5 dB (2 of 8 seeds inside);
  not adopted. Its block bench stays as `benches/comparator_block.sp`.
- Open: the replica's matching against the output pair needs about four
  times less spread; the row stands in signoff/pending.

## Power-down current 0.97 uA at ff 85 C (limit 1 uA)
- Run: `signoff sim signoff/trokel.toml powerdown --corner ff_hot`, with an
  operating-point dump of every device's current.
- Cause: the preset switch's pfet_01v8_lvt half leaked 0.73 uA from VINT
  (held at VDD in power-down) into PREF and the preset replica to VSS.
- Fix: a standard-VT pfet for that half (the nfet_01v8_lvt half carries the
  preset at mid-range VINT at ss -40 C); 0.24 uA now, wake-up 5.8-6.5 us.

## Gain cell common-mode loop lost its margin with longer input bias sources
- Run: `benches/stability.sp` with its reference at IB = 2.5 uA, the four
  corners, M6 as four 40/2 units a side (from 10/0.5) for matching.
- Seen: cell_cm_pm_deg 21-31 deg (65-72 before); unity-gain bandwidth 15.4
  MHz at ss 85 C (17.0 before).
- Cause: M6's gate (about 2.5 pF on D4) behind the 1:4 diode M5 put the D4
  pole near 0.8 MHz, under the loop's 3 MHz crossing; the wide drains loaded
  the input node.
- Fix: M6 four 20/1 units a side (14 nA of output offset, 36 nA before), M5
  1:2, 3.2 pF on CMS, M4 5/1: 69-74 deg by loop gain (voltage injection at
  M4's gate, IB = 2.5 uA) and 67.5-72.2 deg on `benches/stability.sp` as it
  stands (IB = 3 uA). Start-up (`benches/startup.sp`, 1 us ramp) is now
  0.95-1.38 us at the four corners (0.20-0.40 us before): CMS, with more
  capacitance, charges from VSS by IREF less the mixer's standing current.

## Gain cell common-mode loop without gain at -30 dB, ss, -40 C
- Run: loop gain by voltage injection at M4's gate, S2 at 0.17 V, on the
  cell as first built (design run); I_O from a DC operating point with the
  filter fixture.
- Seen: loop gain -19 dB at DC at ss -40 C (22 dB at tt); I_O 2.11 uA at
  -30 dB against 2.60 uA at unity with IB = 2.5 uA.
- Cause: M4 (1/2) had to carry M5's 30 uA with D4 at 0.33 V: deep triode.
- Fix: M4 5/1 and M5 1:2: 30-33 dB at -30 dB at the four corners; I_O 2.68
  uA at -30 dB at tt.

## A 0.42/20 unit fails the kit model at ss
- Run: DC operating point of a diode-connected nfet_01v8 0.42/20 at 125 nA,
  ss corner (device characterisation for the release unit).
- Seen: `Fatal: Pclm = -0.00432 is not positive` (BSIM4 parameter check);
  0.42/15 and 0.5/20 pass at every corner.
- Fix: unit R is 0.5/20.

## Attack refused at ss, -40 C: the loop not settled before the step
- Run: `signoff sim signoff/trokel.toml attack --corner ss_cold --samples 0`.
- Seen: no figure, "envelope just after the event is +3.14 dB from final";
  at 28 us the output was 0.11 uA and VINT still falling.
- Cause: with I_O at 2.5 uA the gain law needs about 11 % more VINT for the
  same gain change (M1 less far into moderate inversion at -30 dB; release
  at ss -40 C 40.4 us with the new cell and the old bias, 36.2 us the other
  way round), and the preset settled later (the lvt switch alone carries the
  preset transient at ss -40 C, with little overdrive), so the bench's
  release from the preset had not ended when the step came.
- Fix: I_rel = IR/7 = 143 nA at tt (was IR/8 of a 1 uA path, 125 nA), and
  the preset nfet switch 16/0.15 (from 4/0.15): VINT reaches PREF within the
  bias stage at ss -40 C. Release 25.6 us at tt and 33.3 us at ss -40 C,
  attack 2.11 us there; power-down unchanged (0.24 uA at ff 85 C).

## Wake-up 9.6 us at ss 85 C: preset too deep
- Run: `signoff sim signoff/trokel.toml wakeup --corner ss_hot --samples 0`.
- Seen: 9.57 us (limit 10); the boost window ended 0.03 V of VINT above the
  final gain.
- Cause: the 4 uA for PREF came from one 2.4/3.5 device (four times unit T's
  W/L at half its length, to save gate on NT); it ran 7 % high at ss 85 C,
  so V_P = 4 uA x RP was 0.263 V against 0.243 V before, a deeper preset.
- Fix: four instances of unit T: V_P 0.243 V, wake-up 6.45 us there.

## Wake-up 10.87 us on one draw of 32 (ss 85 C)
- Run: `signoff sim signoff/trokel.toml wakeup --corner ss_hot --samples 8`
  (one draw of the whole run's 32: sample 6; the other 31 within 8.3 us).
- Seen: at the end of the 5 us boost window the envelope of sample 6 was
  still 6.6 dB below final, with VINT 0.674 V against 0.63 V final; the
  unboosted release (I_rel = 143 nA on 20 pF, 7 mV/us) then took 6 us more.
  Every ss 85 C draw came out of the window only just at final (-1.2 to
  +1.6 dB): the window ended the wake-up there, not the loop.
- Cause: the preset lands 0.29-0.33 V of VINT above the final gain at ss
  85 C over the draws, against 0.27 V that 5 us of boost and release
  (1.14 uA on 20 pF, 57 mV/us) cover. The analog benches also ran the
  co-simulation wrapper's own copy of the window lengths, so a change of
  the sequencer's default did not reach them.
- Fix: N_BOOST = 24 cycles (6 us at 4 MHz, 0.34 V of VINT); the wrapper
  `rtl/trokel_seq_cosim.sv` takes the sequencer's defaults. The loop holds
  the output within 2 dB of the knee while boosted where the gain arrives
  early (R18), so the longer window costs the fast draws nothing beyond
  the window itself. Same run at the four corners, 8 draws each: 6.53-7.88
  us (ss_hot 6.53-7.72, ss_cold 7.47-7.88, tt 7.63-7.74, ff_hot
  7.60-7.79).

## Output offset above its 50 nA budget (unmet)
- Run: linear sensitivities at tt and `benches/gaincell_dc.sp` over 8 and
  40 seeds (doc/mismatch.md).
- Seen: 61 nA (1 sigma) at unity by sensitivities, 65 nA over 40 seeds.
- Cause: M1 and M2 (the 15/0.5 unit, kept for the unity-gain bandwidth)
  give 59 nA at the actual I_O, 2.89 uA: the sense devices M3 work with
  their drains at CMS, 0.7 V below the output pair's, and the output reads
  15 % above IREF = 2.5 uA. At 2.5 uA they would still give about 52 nA.
- Open: the budget's 50 nA needs a smaller I_O or a larger unit, which the
  bandwidth row and the clip at I_O rule out as planned.

## Current on VINT and drift of the DC reference over a quiet period of 2 ms
- Run: `signoff sim signoff/trokel.toml leakage --corner ff_hot` (also tt and
  ss_cold), `benches/leakage.sp`, schematic, no mismatch: 2.1 ms at the
  unity-gain floor with no tone, then knee +30 dB.
- Seen: VINT stays on the floor (mean 0.537 V over the last 200 us of the
  quiet period at ff 85 C, FLOOR = 1 for 40 % of it): the fall below the
  floor that design review S2 feared does not happen, because the net
  current at the floor flows into VINT, not out of it: 44.2 nA at ff 85 C
  (leak_na = -44.2 against a budget of 3 nA), 13.1 nA at tt, 1.57 nA at
  ss -40 C. The attack after the quiet period takes 71.5 us at ff 85 C and
  102 us at tt (row 5 us); 4.82 us at ss -40 C.
- Cause, the current: (1) the comparator's attack output with no tone,
  25.8 nA at ff 85 C, 13.0 nA at tt, 1.57 nA at ss -40 C (leak_cmp_na, VINT
  held at the floor): the excess devices' subthreshold current, with DP
  and DN held 0.2 V short of their clamps, copied 24 times into VINT; it
  grows while VD drifts (12.7 nA after 50 us, 24.6 nA after 2.1 ms at
  ff 85 C, in the bench's run 2 with 0 V probes added to a scratch copy of
  the netlists). (2) The power-down pull-up XMPU (pfet_01v8 1/0.15, VGS = 0,
  1.44 V across it): 19.8 nA at ff 85 C, 0.1 nA at tt (same probes). The
  preset, release and boost switches add under 0.3 nA.
- Cause, the slow attack: C_D (0.65 pF) integrates the pumps' idle
  mismatch when there is no tone, and nothing pulls VD back: v(VD) - v(VR)
  reaches 155 mV at ff 85 C, 273 mV at tt and 883 mV at ss -40 C by the end
  of the quiet period (vd_shift_v). After the step the correction is wrong:
  the attack overshoots, the envelope falls to 5.3 dB (ff 85 C) and 6.9 dB
  (tt) below the knee, and it comes back only as fast as the capped pump
  walks VD back (about 3 mV a tone period). After 200 us of quiet at
  ff 85 C (VD 58 mV off) the same step settles in 2.70 us (scratch run).
  The time also depends on the dither's state at the step: a scratch run of
  the same circuit with a 150 us record read 60.4 us at ff 85 C.
- Fix: the power-down pull-up is two pfets 0.42/1 in series; the attack
  path has a threshold I_TH (XPTH sources ~0.12 uA into PXD, so the clamps'
  idle currents give no attack); each pump path has a threshold of its own
  (XPPT, XNNT, ~I_PC/3), so the clamps' idle currents pump nothing and VD
  holds through the quiet period. After the fix (same bench, ff_hot):
  leak_na 0.28 nA, attack after 2 ms of quiet 2.80 us.

## Comparator current gain 9-13 against at least 20
- Run: `make crossings` (`signoff sim benches/crossings.toml comparator`,
  doc/crossings.md), then `signoff sim signoff/trokel.toml comparator` at
  tt, ss_cold and ff_hot.
- Seen: a_c 12.2 at ss -40 C 1.98 V, 9.52 at ff 85 C 1.62 V, 13.2 at ss
  with low passives, 9.05 at ff with high passives; 10.9 at tt, 10.6 at
  ss_cold, 9.88 at ff_hot. The knee thresholds (0.92-0.98 uA), the knee
  shift (at most 0.02 dB) and the whole loop (0.45-0.69 dB) are fine.
- Cause: the attack mirrors are ratios of single devices of unequal width at
  L = 0.5 um. On single devices at 100 nA (tt) pfet 4/0.5 against a 1/0.5
  diode copies 1.60 x (drawn 4: PXD to PXO), 2/0.5 against 1/0.5 1.13 x
  (drawn 2: PCL to PXN); nfet 3/0.5 against 0.5/0.5 5.66 x at tt and 4.13 x
  at ff (drawn 6: NCL to NXP). In the block at i = -1.05 uA the negative
  path gives 3.9 x from PCL to NXN (drawn 6) and 2.8 x to VINT (drawn 4).
- Fix: more gain at the output (PXO 11/0.5 on the 1/0.5 diode, its limiter
  diode at an eleventh of PLIM) and the attack threshold I_TH, which cuts
  the soft start of the curve that the 10-90 % slope read as low gain.
  Repeated units throughout (tried: every ratio a count of 0.5/0.5 or 1/0.5
  units) made the negative path so much stronger that its idle tail moved
  its threshold to 0.65 uA at ff 85 C, and was not kept. After the fix
  (`signoff sim signoff/trokel.toml comparator`): a_c 24.8 at tt, 20.3 at
  ff_hot.

## Bandwidth bench stopped loading after the comparator gained PRESET (mended)
- Run: `make crossings`, and `signoff sim signoff/trokel.toml bandwidth
  --corner tt`.
- Seen: no figure at any corner: "Too few parameters for subcircuit type
  trokel_comparator".
- Cause: benches/bandwidth.sp (and noise.sp, gaincell_dc.sp, mirrors.sp)
  still instantiate the comparator without its PRESET port.
- Fix: PRESET tied to 0 in those benches, as benches/comparator.sp does.

## Supply bench gives no current at ff with high passives
- Run: `signoff sim benches/crossings.toml supply --corner ff_rc_high`
  (ff, 1.8 V, 27 C, resistors and capacitors high).
- Seen: no idd_ua; S2 at 10.3 mV at 30 us, above the bench's 10 mV check
  for unity gain (floor_gain -0.44 dB, met).
- Cause: the release from the preset to the unity floor ends at 30.1 us
  there (18.2 us with typical passives, 7.7 us with low ones, same ff,
  27 C, 1.8 V): the preset is deeper with high poly (V_P = 4 uA x RP) and
  C_INT (MIM) is larger, so the release at I_rel takes longer.
- Open: the bench's 30-40 us window assumes a release within 30 us; no row
  is missed (the supply row holds at tt).

## Comparator: from a cross-coupled comparison to the symmetrical mirror
These are the attempts at the compression row with the comparator that the
specification names (attempts 4 to 7 of the row; 1 to 3 are above). Each
figure is from `signoff sim signoff/trokel.toml compress --corner C
--samples 0` (nominal, the four corners) unless said.
- Attempt 4, a switched attack: symmetrical mirror with a common-mode loop
  of gain two, class-AB difference node, clamped knee comparisons and
  detectors steering I_att. Seen: the peaks dithered by 1.8 dB (0.92 to
  1.23 uA at tt): one 80 ns pulse of 3 uA moves the gain by ~1.7 dB, so the
  loop fires on every other half-cycle. Fix: the attack made proportional to
  the clamp's excess, saturating at I_att (the reference's saturated
  input-output relation): steady peaks, +0.15 dB at tt.
- Replica drain voltage: with plain pfet diodes RP sat 0.6 V below the
  output's drains and the replica carried 0.87 of the output's signal
  (DIBL at L = 0.5), +1.2 dB on the knee. Fix: level-shifted input diodes
  (follower MSA, MSB): RP near OUTP at every corner. Their local loop rang
  (margin 27 deg) until 1.15 pF went on RP and RN (56 deg, comp_ls).
- Leakage: lvt clamps and copies at DN leaked tens of nA at ff 85 C with DN
  at VDD, copied 36 times into VINT: the gain collapsed at ff_hot (output
  0.1 nA). Fix: standard-VT devices at DN; ZR lowered to 0.37 VDD so the
  standard clamp stays above Z at ss -40 C.
- Attempt 5, dead zone: the peaks settled 0.7-1.8 dB above the knee, spread
  by 1 dB over the corners: a peak must first charge DP (0 to 0.55 V) and
  DN (VDD to VDD - 0.9 V) before the clamps conduct. Fix: keepers (source
  followers MKP, MKN biased by replica stacks at I_R ~ K/20, keeper at an
  eighth of its replica's width) hold DP and DN ~0.2 V short of their
  clamps; first try had the width ratio the wrong way round and the clamps
  idled at ~100 nA (attack at idle); second had I_R from the I_Q mirror
  (not the knee), and at ff 85 C the negative threshold fell to 0.48 uA.
  With I_R from the knee: nominal -0.9 to +0.35 dB.
- DC reference, attempts: (a) a fixed pump current while a half-cycle fires:
  the long lobes after each input step kicked VD by 0.1-0.2 uA; (b) one
  switched-capacitor step per firing: blind to unequal firing lengths, the
  peaks settled 65 nA apart; (c) a pump proportional to the excess, capped:
  kicks bounded, convergence ~10 periods; (d) (c) turned off while the
  attack saturates: the peaks wandered by segment (-2.2 to +1.2 dB), not
  kept. Kept: (c) with a halved transconductor tail and pump thresholds.
- Knee: K is set at 0.91 uA (not 1 uA) to centre the settled peak: the
  replica carries 0.9 of the output's signal and the loop settles a little
  above the static threshold. Kit model bins make K's ratio (1.82/8 units
  against 2/8) a calibrated, not a drawn, 0.91.
- Where it stands: see the compression row in signoff/pending; the output
  offset (gain cell, 61 nA) and the knee +0 dB segment (unity-gain floor at
  -0.4 to -1.2 dB from the mixer's 100 kOhm against 1/gm1) take most of
  the 2 dB.

## Follower alone: 25 deg of phase margin behind an ideal 12 uA sink
- Run: benches/follower.sp, the follower alone (schematic, tt), S2 loaded
  first by an ideal 12 uA source and 0.3 pF, loop gain by the Tian probe
  between Y and YG, -30 dB point (S2 = 95 mV).
- Seen: crossover 64 MHz, margin 25 deg; in the macro the same loop has
  76 deg (benches/stability.sp).
- Cause: the fixture, not the follower. The gain cell's eight source units
  on S2 (12 uA, weak inversion) present a conductance of 12 uA/(n U_T),
  about 0.35 mS, seven times gm of MF1; an ideal source leaves it out, so
  S2's pole fell to gm1/C_S2 (~25 MHz), below the crossover gm2/C_Y.
- Fix: the fixture is the cell's own eight 15/0.5 units with their gates held
  at AC ground and servoed to 12 uA at DC (as the cell's common-mode loop
  holds I_O), plus the 0.3 pF. Extracted: 75.7-76.4 deg at the four
  corners, crossover 19-25 MHz. No device of the follower changed.

## Gain cell layout: CMS, EN and ENB shorted at the first extraction
- Run: `signoff run signoff/trokel_gaincell.toml --only drc,lvs,pex`, first
  drawing (layout/trokel_gaincell.tcl).
- Seen: DRC clean; extraction refused: "the ports CMS and EN are shorted"
  (and ENB with them).
- Cause: in the row of small nfets, the nets of the gate tracks (over the
  row) and of the drain and source tracks (under it) were kept in one table.
  CMS and ENB are both gates (M4, MEN3-5) and drains (MEN3, MI2), so their
  drain stubs were sent up to the gate tracks, across the gate contacts.
- Fix: one table for the tracks over the row and one for those under it.
  LVS now matches uniquely (35 devices after parallel units merge).

## Gain cell layout: extracted bandwidth 17 % under the schematic's
- Run: `signoff sim signoff/trokel_gaincell.toml bandwidth`, four corners,
  extracted against `--schematic`.
- Seen: 14.3 MHz extracted against 17.2 MHz at ss_hot (unity gain); the row
  (at least 10 MHz) is met.
- Cause: wiring on the input nodes: INP and INN had 26 fF to each other
  (their straps side by side over the cell's height, their tracks adjacent in
  every row), which counts twice on the differential input pole.
- Fix: INP and INN straps two pitches apart, never adjacent tracks in a row,
  the M5/M6 array next to the quad so the straps are shorter: 12 fF between
  them, 14.7 MHz at ss_hot. The rest (INP, INN to VSS, VDD and D4, ~20 fF
  each) is the price of one routing channel.

## Start-up refused at ss -40 C: the output current alternating every step
- Run: `signoff sim signoff/trokel.toml startup --corner ss_cold` (ramp
  1 us), extracted core and schematic alike.
- Seen: "icm: the last sample lies outside the band: not settled". The
  output pair's current alternated point to point, 5.455 and 4.921 uA on
  successive 10 ns steps, for the whole record after the bias had settled.
- Cause: the trapezoidal rule's ringing on the current through the filter
  fixture's 0 V meters; a swing at exactly the step rate is no circuit
  behaviour. Earlier runs sat just inside the 5 % band.
- Fix: the start-up deck integrates with Gear (`.option method=gear`):
  1.27 us at ss_cold.

## Wake-up refused on the drawn gain cell: one-sided wiring coupling
- Run: `signoff sim signoff/trokel.toml wakeup --corner ss_hot --samples 0`
  (extracted gain cell and follower).
- Seen: "measure wakeup: no figure: envelope just after the event is
  -4.17 dB from final" (the schematic netlists gave a figure). At loop
  enable (3.63 us) the follower takes S2 from 1.63 to 0.25 V at up to
  400 V/us, and the differential output jumped to -0.88 uA (+0.36 uA on the
  ringing) while the signal there is a few nA.
- Cause: the extracted coupling of the two sides was not alike: S2-OUTP
  6.96 fF against S2-OUTN 3.61, CM3-OUTP 5.26 against 0.71, OUTN-RN and
  OUTN-RP ~2.7 fF against ~0.2, INP-OUTP 3.15 against INN-OUTN 6.37. The
  tracks of a row were sorted by one net list for both rows (S2 and CM3
  beside OUTP only), the straps of a pair stood apart with different
  neighbours, and in the quad both M3 units sat beside M2a units and both
  replicas beside M2b units. S2's edge through the difference is a
  differential current step.
- Fix (layout/trokel_gaincell.tcl): the quad's upper row is the lower row
  mirrored column by column (M3b and M2'a swapped in the lower row, the
  common centroid of M1a, M1b, M2a, M2b kept), its tracks the lower row's
  mirrored in reverse order, a VSS track between the rows' facing INP and
  INN gate tracks, dummies shorted at both ends; the M5/M6 rows' tracks
  symmetric about D4 (VDD INP D4 INN VDD); INP and INN under the small
  nfets each between VSS tracks; in the channel each pair's straps side by
  side, equally long, inside VSS shields (INP VSS INN apart). Every pair
  now matches within 0.36 fF or 6 % (`python3 layout/symmetry.py`; the
  largest, VSS-INP 29.0 against VSS-INN 30.9 fF). Glitch at loop enable
  -0.05/+0.10 uA; step after the event -22.3 dB; wake-up 7.21 us at
  ss_hot. Bandwidth 14.8 MHz at ss_hot (was 14.7), INP-INN 8.6 fF (was
  12.3). The layout build now removes the old GDS first, since Magic exits
  0 on a script error and the old file passed for the new.

## Compression at nominal tt: 1.75 dB, the release's droop between firings
- Run: `signoff sim signoff/trokel.toml compress --corner tt --samples 0`
  (extracted core), then each half-cycle's peak and VINT's change read from
  its raw file.
- Seen: err_db 1.75 (schematic 1.80) at the knee +10 dB segment. The peaks
  repeat with a period of three half-cycles: +0.82, -0.93, +1.07 (fires,
  VINT +9.5 mV), -0.88, +1.01, -1.14 (fires, +17.4 mV), then again. Between
  firings VINT falls 6.8 mV a half-cycle (I_rel = 143 nA on 20 pF), which
  at a gain of -10 dB moves the peak by about 1.15 dB; at -30 dB the same
  droop moves it by about 0.5 dB, and the peaks there stay within 0.96-1.06
  uA.
- Cause: the release current is set by the release row at ss_cold (31.3 us
  of 40 over the draws), where the gain law is shallow (large V_S near -30
  dB); near the knee the law is steep, and the same current droops the gain
  by more than a decibel each half-cycle, so the loop fires in bursts and
  the lowest peak sits about 1.7 dB under the highest. The mismatch terms
  (output offset 61 nA, thresholds ~38 nA) come on top of that.
- Measured once more (design review R26, R30): the recorded peaks span
  0.82-1.14 uA (2.9 dB), and each firing's kick grows by about 5.7 dB per dB
  of overshoot. Between lobes the threshold current I_TH held the attack
  diode PXD at VDD, so a peak first had to slew PXD down, then the attack
  saturated and delivered 0.4-0.5 pC, three half-cycles of release. The
  ripple is that attack quantum more than the droop.
- Mended (attempt 8 of the row): a proportional attack with no dead zone (a
  bleed keeps PXD conducting, a twin stack takes it back out of AT), its
  small-signal gain set for a kick slope near one, and a two-rate release
  (the slow rate, half the former I_rel, while the comparator has fired in
  the last ~3 us). Every regulated segment's same-polarity peaks now agree
  within 0.01 dB at the four corners, and the nominal figure is 0.67 dB at
  tt (`signoff sim signoff/trokel.toml compress --corner tt --samples 0`).

## Model attack 32 % short of the transistors' at ss -40 C
- Run: `signoff sim signoff/trokel.toml model --corner ss_cold`, the first
  cut of model/fit.py (the comparator fitted on the unity-gain floor only).
- Seen: the model settled in 2.75 us against the transistors' 4.06 us
  (32 %, row model_attack at most 15 %); tt 8.5 %, ff_hot 6.9 %, ss_hot
  4.4 %.
- Cause: the transistors' attack slows in its tail. With the output down to
  peaks of 1.2-1.6 uA (gain near -28 dB), VINT gained 0.2-0.5 pC a lobe,
  where a tone of the same peak at unity gain draws 0.9-1.2 pC a lobe from
  the comparator (block run, within 3 % of the static curve above 1.5 K, so
  the loss is not the comparator's dynamics at unity). DC sweeps at -15 and
  -30 dB tell: at -30 dB the saturated attack current is 0.15 uA against
  2.16 uA at 0 and -15 dB, the current gain 2.1 (positive) and 10.4
  (negative) against 30 and 25. The model, fitted at unity, attacked with
  the full I_att down to the knee. The cause inside the circuit is not
  traced yet (the attack row holds there, 4.06 us against 5 us).
- Tried first: a dead-zone charge per half-cycle at the comparator's nodes,
  fitted on the unity-gain tone; it could not match small and large
  overdrive together, since at unity the charge was not short.
- Fix: K, A and I_att are measured at several gains and the model takes
  them linear in dB of gain (below, the second step of the fix).

## Model attack 18 % long at ss 85 C once the comparator followed the gain
- Run: `signoff sim signoff/trokel.toml model`, four corners, with the
  comparator measured at 0, -15 and -30 dB (above).
- Seen: ss_cold 1.0 %, but ss_hot 3.15 us against 2.67 us (18 %); the
  model's VINT settled at 0.833 V against the transistors' 0.816 V.
- Cause 1: the model's gain was the law re its floor, 1 on the floor, while
  the transistors lose 0.35 dB (tt) to 0.91 dB (ss_hot) there: the mixer's
  100 kOhm against the input pair's 1/gm. The model needed 0.9 dB more
  attenuation, 12 mV more VINT, for the same output.
- Cause 2: at ss_hot the attack current holds 3.1 uA to -25 dB and falls to
  1.34 uA only at -30 dB; linear in dB from -15 dB, the model cut it from
  -15 dB on and crawled through -20 to -28 dB.
- Fix: the floor's gain G_F (measured, i_out/i_in on the floor) multiplies
  the law, so the model's gain is the measured one at every knot; the
  comparator is measured at 0, -20, -25 and -30 dB (VINT below VG[0], at
  VG[4], VG[5], VG[6]). Attack error: tt 9.1 %, ss_cold 13.2 %, ff_hot
  7.3 %, ss_hot 2.1 %. ss_cold, 4.59 us against 4.06 us,
  keeps the least margin: its attack current falls already from -20 dB
  (0.64 uA at -25 dB, 0.15 uA at -30 dB), where the linear interpolation in
  dB is coarse.

## Attack current collapsing at -30 dB at ss -40 C: the output switch
- Run: the model's fit (`signoff sim signoff/trokel.toml model --corner
  ss_cold`) measured the comparator's saturated attack current at 0, -20,
  -25 and -30 dB of gain, with VINT where the gain law puts it: 2.16 uA at
  unity, 0.64 uA at -25 dB, 0.15 uA at -30 dB (ss_hot 1.34 uA at -30 dB).
  The comparator bench holds VINT at 0.6 V and showed 2.31 uA at -30 dB.
- Cause: the output switch XSWA between the attack output AT and VINT was
  one nfet with its gate at EN (VDD). At -30 dB VINT sits near 0.9 V; at
  1.62 V and -40 C the nfet's gate-source voltage, about 0.7 V with body
  effect on its threshold, left it nearly off, so the attack current fell
  as the gain came down. The attack row held only because its step ends at
  -30 dB: 4.06 us at ss_cold nominal, 4.82 us over the draws (limit 5).
- Fix: a transmission gate, the pfet half XSWAP (gate ENB) beside the nfet.
  `signoff sim signoff/trokel.toml attack --corner ss_cold --samples 0`:
  2.89 us (from 4.06 us).

## Wake-up refused on one draw: a glitch read as 1.9 uA by the peak refinement
- Run: the whole run of `.ci/run` after the comparator's output switch
  became a transmission gate; `wakeup` at tt sample 5: "envelope just after
  the event is +6.43 dB from final; -10 dB or beyond needed".
- Seen: the output in the first period after WAKE holds only the glitch at
  loop enable, +0.148 and -0.268 uA; the measure gave that period 1.9 uA.
- Cause: measure/envelope.py refines each extreme by the parabola through
  three samples. Beside the glitch's fast edge ngspice had stepped 10 ns
  before the top and 10 ps after it, and the parabola through such unequal
  spacings peaks far above its samples.
- Fix: the refinement is taken only where the two spacings are within a
  factor of 4; otherwise the sample stands. Tests: the glitch on those
  steps (0.21 uA, where the old code gave 1.9 uA) and a sine on equal steps
  (still refined to 0.2 %). The same record now reads -12.1 dB from final
  in that period.

## Attack mirror 1:3 ran 1:1.3
- Run: operating point of the comparator at rest, tt, first cut of the
  proportional attack (PXD 1/1, PXO 3/1, bleed cancelled by a 3 x stack).
- Seen: PXD 42.7 nA, PXO 55.8 nA against 128 nA intended, and the cancel
  stack took 120 nA, so 64 nA left VINT at rest.
- Cause: the pfet_01v8 threshold depends on width, so a 1 um and a 3 um pfet
  at the same VSG in weak inversion do not carry 1:3.
- Fix: the attack output is a 1:1 copy of the same 2/2 unit (PXD, PXO, FC),
  and the gain is set in the nfet copies of the clamps.

## Idle attack current from the clamps' handover
- Run: operating point at rest, tt and ff 85 C, bleed I_B cancelled by its
  exact twin.
- Seen: 3.0 nA (tt) and 5.5 nA (ff 85 C) into VINT, against +-3 nA for the
  row vint_leakage.
- Cause: the clamps NCL and PCL conduct 0.26-1.2 nA at rest (the keepers'
  handover), copied 2.6 x and 2.5 x into the attack diode.
- Fix: the cancelling stack at AT is 0.51/16 against the bleed's 0.42/16,
  about 14 % more: -1.2 nA at tt, +1.3 nA at ff 85 C.

## Proportional attack slowed the tail of the attack rows
- Run: attack at ss_hot (4.35 us) and attack_quiet at ss_cold (4.64 us),
  nominal, with the first path alone (measured a_c about 4).
- Seen: the envelope takes 1-2 us from +3 dB to +2 dB of final, where the
  attack current is proportional and well below I_att.
- Cause: the small-signal gain sized for a kick slope near one also sets the
  attack current just above the knee.
- Tried: the first path's gain 1.4 x gave attack_quiet 4.47 us only, and the
  kick slope near unity would pass 1.5.
- Fix: a second, steep path (7.2 x and 7 x the clamp excess, less a threshold
  from IA in its own diode T2, into AT under the same PLIM). Near the knee T2
  rests at VDD and the path is off, so the first path alone sets the kick
  slope. Attack at ss_hot 2.96-3.18 us, attack_quiet at ss_cold 4.07-4.13 us.

## Steep path's threshold too low: one-polarity bursts on a draw
- Run: `signoff sim signoff/trokel.toml compress --corner ss_cold --samples 8`,
  steep threshold 0.4 I_att.
- Seen: sample 1, knee +10 dB, only the negative half-cycles fire (the
  positive peaks sit 1.5 dB lower, output offset); every other period a kick
  of ~8 mV, same-polarity spread 0.86 dB.
- Cause: with one polarity firing, each firing must return a whole period's
  release, so the settled clamp excess doubles and reaches the steep path's
  threshold (I_att is PTAT, lowest at -40 C). Its onset then acts as a dead
  zone and the kick saturates.
- Fix: threshold 0.6 I_att (XP2T 1.8/6), spread 0.32 dB on that draw.

## Mixer fixture set the cell's input bias
- Run: compress and supply at tt on the former fixture.
- Seen: the fixture's 100 kOhm per side to VMIX = 0.6 V pushed 0.8-3 uA of DC
  into INP and INN, so near unity gain the input bias source M6 carried
  little of I_O/G and the bench, not the cell, set its bias.
- Cause: the mixer was modelled with a DC path to a fixed common mode, where
  the mixer's DC common mode is zero.
- Fix: each 100 kOhm is AC-coupled (time constant tdc, 2 us in transients,
  1 s in .ac and .noise decks), and a set DC current per side stands in for
  the mixer's common mode (`benches/compress_cm.sp` at -1 and +1 uA). The
  residual DC over the compress windows is printed as `mixdc_na` (under 1 nA).

## Model fit's comparator sweeps took 384 s a corner
- Run: the model bench at ss_cold, 514 s in all.
- Seen: every point of the comparator's DC sweeps needed about 480 Newton
  iterations and fell back to gmin stepping; no solver option helped.
- Cause: the comparator's high-impedance current nodes (Z, DP, DN, the
  class-AB string) converge poorly from one DC point to the next.
- Fix: each sweep is a transient of the input current, slow through the band
  that holds the attack's rise and fast elsewhere, each polarity the mean of
  its rising and falling passes (the attack current lags by up to 0.75 us
  near the threshold). 5.5 s a gain, and the slope is no longer read on three
  points of the rise (it had read 8 % low).

## Power-down current 30.8 uA at ff 85 C after the fire flag
- Run: `signoff sim signoff/trokel.toml powerdown --corner ff_hot --samples 0`,
  each block's VDD through its own 0 V source.
- Seen: 30.8 uA, all of it in the comparator's FC copy (XFC) and its
  power-down pull-down (XFR).
- Cause: in power-down nothing held the attack diode PXD, so it sank
  towards VSS and turned the 2/2 copy XFC fully on against XFR.
- Fix: a long pfet (XEPX, 0.42/1) pulls PXD to VDD while EN is low, so its
  copies PXO and FC are off: 0.22 uA.

## Planted fault release_diode_doubled no longer caught
- Run: `model_rel` at the four corners on a copy of the tree with the patch.
- Seen: the model's release 26-32 us, inside the 40 us of model_release.
- Cause: with the two-rate release the 25 dB release runs mostly on the fast
  rate (5 IR/14), which halved is still faster than the former single rate.
- Fix: the fault is replaced by release_fast_stop_inverted (the fast units'
  stop switch on FLOOR in place of FLOORB), which leaves only the slow rate
  off the floor: model_release 54.6-66.1 us at the four corners.

## FIRE's hold and the floor's hold current off their design values
- Run: the model fit's integrator and comparator block runs, four corners.
- Seen: FIRE falls 6.0-7.4 us after the attack current has dropped through
  1 % of I_att (about 3 us intended), and the hold current on the floor is
  147-191 nA (65 nA intended).
- Cause: the hold source XMRP3 (0.5/10 pfet against the 6/8 reference) runs
  about 2.4 times its W/L ratio (narrow-width effect), and the flag's node FC
  discharges at I_B from a higher level than estimated.
- Fix: none needed; the release and leakage rows hold with them. The
  netlists' comments and the model take the measured values.

## S2 left 1.4-2.4 mV above VSS at the unity-gain floor
- Run: compress at the four corners (nominal, extracted core), S2 averaged
  over the floor segment (30-40 us).
- Seen: S2 1.71 mV at tt, 1.40 mV at ss_cold, 2.36 mV at ff_hot, 1.67 mV at
  ss_hot, about 0.4 dB of gain lost on the knee +0 segment.
- Cause: the integrator holds VINT where FLOOR trips, so Y rests at the
  flag's trip point, VT + 0.37 V (1.0-1.1 V), not at VDD, and MF2 (40/0.5)
  with that gate drive has 100-170 Ohm in triode while it carries 14 uA.
- Fix (attempt 9 of the compression row): MFLN 0.42/8 trips at VT + 0.5 V
  (Y 1.16-1.29 V, below VDD at ss) and MF2 is 160/0.5. S2 at the floor is
  0.23-0.47 mV, and compress at ss_cold over 8 draws reads 0.91-1.85 dB
  (2.35 dB on the worst draw before).

## Short MF2 did not draw cleanly
- Run: `make layout` with MF2 80/0.15 and 80/0.25 (16 fingers).
- Seen: Magic DRC found 28 and 76 metal1 minimum-area and spacing errors at
  MF2's gate contacts.
- Cause: at L below 0.5 um the kit's generator places the fingers' poly
  contacts in two staggered rows, which the script's single metal1 bar does
  not cover.
- Fix: MF2 160/0.5 in 16 fingers of 10 um, which draws clean and gives
  about the same S2 at the floor as 80/0.25 on the schematic.

## Model attack 10-14 % short: the output clip and the attack's end
- Run: the model bench at the four corners after the proportional attack.
- Seen: model_attack 9.9-14.2 % (the model fast). After the 25 dB step the
  transistors' output peaks at 4.7-5.6 uA against the model's clip at I_O,
  and in the next half-cycle it starts about 0.1 us late and small; the
  attack current stops 47-88 ns after the output falls under K but starts
  93-132 ns after it rises through it.
- Cause: in overload the gain cell's common-mode loop sees a mean side
  current above I_O and shuts the input bias off, so after the overload the
  output pair stands near zero current for about 0.7 us; and the model used
  one comparator delay for both edges.
- Fix: the model's sides are max(0, S +- x) with the common-mode loop's
  state S (rate W_CM, fitted from an overload step at each corner), and a
  falling delay T_DF fitted from the delay runs: model_attack 1.6-9.6 %.

## Comparator bench took 10 minutes a corner
- Run: `signoff sim signoff/trokel.toml comparator --corner tt --samples 0`.
- Seen: 10 minutes, 3283 points of its two DC sweeps each falling back to
  dynamic gmin stepping.
- Cause: the comparator's high-impedance current nodes converge poorly from
  one DC point to the next (as in the model fit's sweeps), and the sweeps
  ran on 2 nA and 40 nA steps over 7500 points.
- Fix: 5 nA and 100 nA steps: the same figures at tt to four digits in
  4.9 minutes.

## Knee +0 segment over 2 dB on draws outside the locked eight
- Run: `signoff sim signoff/trokel.toml compress --corner ss_cold --samples 40`
  (seeds 1 to 40, extracted core).
- Seen: 9 of 40 draws over 2 dB, all on the knee +0 segment (worst 2.71 dB,
  seed 37); mean + 3 sigma 3.08 dB over the 40, 2.43 dB over seeds 1 to 16
  (row compression_3sigma). The locked eight reach 1.85 dB.
- Cause: at the knee +0 input the loop rests on the unity-gain floor, where
  the peak is the input times the floor gain less the output pair's
  differential offset. The floor gain was -0.8 dB at ss_cold (the mixer's
  100 kOhm against the input diode's 1/gm), and the offset was 75 nA rms at
  ss_cold (140-157 nA on the failing draws).
- Tried: larger quad units alone, on a gain-cell bench of floor gain and
  offset over 40 seeds: 30/0.5 and 15/1 gave 41-46 nA but left the floor at
  -0.8 dB, so mean + 3 sigma stayed near 2 dB; 30/1 and 15/2 took the
  bandwidth at ss_hot to 8.3-8.7 MHz.
- Tried: a common-gate input loop without cascodes: the floor gain rose to
  +0.4 to +1.1 dB at ss_hot, since M1's drain sat at 0.2 V and M2's at
  0.8 V (drain-induced barrier lowering), past the +0.5 dB of floor_gain.
- Tried: the input loop with cascodes and 30/0.5 units: 1.85 dB at ss_cold,
  and the hold fault of the next note.
- Fix: the input loop (common gate MC, VB from a replica of X raised 0.25 V),
  cascodes on the output, replica and sense drains, and units of 30/0.75:
  floor gain -0.1 dB, offset 50 nA at ss_cold (41 nA at tt), compression_3sigma
  1.72 dB at ss_cold on the extracted cell; 40 draws at ss_cold read
  0.13-1.71 dB, none over 2 dB, mean + 3 sigma 1.81 dB.

## Hold at the floor pushed a firing loop off it
- Run: compress at ss_cold, seeds 1 to 16, after the input loop.
- Seen: seed 4, knee +0 segment: peaks of 1.01 uA dipping to 0.87-0.92 uA
  every few half-cycles, spread 1.13 dB (row peak_spread).
- Cause: the floor now sits at the loop's regulated level, so the loop fires
  there. FIRE then selects the slow release (68 nA), and the hold's 150-190
  nA pushed VINT through the floor's dead band before FLOOR cleared.
- Fix: a hold of 22-29 nA (three 0.5/20 pfets in series), about a third of
  the slow release. On the extracted cell compression_3sigma at ss_cold went
  from 1.98 dB (a hold of 36 nA) to 1.72 dB; peak spread stays under 1 dB.

## Input loop's probe read the common-mode loop
- Run: `benches/stability.sp` with a Tian probe on side a's input loop only.
- Seen: loop gain 0 dB from 10 Hz to 100 kHz, a crossover below 1 MHz and a
  "margin" of 190-212 deg.
- Cause: the common-mode loop also closes through side a's X node, and the
  AC-coupled mixer leaves INP no DC path but the input loop, so the probe of
  one side measured the two loops together.
- Fix: both sides probed in antiphase (VPIL, VPILB and their current
  injections), so the common-mode loop, which senses the sum, stays quiet:
  +52 to +57 dB at DC, 58.5-67 deg.

## Longer input bias sources cut the common-mode loop's margin
- Run: `signoff sim signoff/trokel.toml stability --schematic`, M5, M6 20/2.
- Seen: cell_cm_stability 38.5-44.9 deg (at least 45).
- Cause: the larger gates on D4 put the M5 diode's pole near the loop's
  crossing.
- Fix: M5, M6 stay 20/1 (51.4-58.5 deg); their share of the offset is in
  `doc/mismatch.md`.

## Model fit hung at ss_hot after the input loop
- Run: `signoff sim signoff/trokel.toml model_rel --corner ss_hot`.
- Seen: the bench timed out after 10 minutes in the fit's block runs (the
  comparator step on the schematic, the common-mode overload step on the
  extracted cell); the other corners took about 90 s. With method=gear the
  overload step ran in 7 s and showed INN and XB at -0.50 V.
- Cause: an overload that pulls more than the class-A bias out of an input
  took that input down to the substrate junctions, and through MC, in
  triode, the gate node X with it. The junctions' exponential clamp stalled
  the trapezoidal steps. Without the input loop only the input fell.
- Fix: the input shunts MDa, MDb (nfets from VDD, gates on XR): INN stays
  above -0.10 V on the same step, and the fit at ss_hot runs in the usual
  time.

## Wake-up 10.1 us on a draw: the preset stopped 0.1 V short
- Run: `signoff sim signoff/trokel.toml wakeup -j 8` (extracted gain cell,
  8 draws a corner), after the input loop.
- Seen: ss_cold sample 5 10.12 us (the other draws 6.46-8.2 us). VINT left
  the 1 us bias stage at 1.03 V, 0.1 V above its preset level, and the
  boosted release needed until about 12 us to bring the gain up.
- Cause: the preset switch joins VINT to PREF, the diode of the follower
  replica MR1. Near 0.9 V at ss, 1.62 V, -40 C its nfet (lvt, source near
  0.9 V) and pfet (VSG about 1 V) are both close to threshold, so the last
  0.1 V took more than the stage, by an amount that moved with the draws of
  the switch and the bias block. The draws of the earlier netlists hid it
  (9.56 us was the worst of the locked eight). With an ideal switch in its
  place every draw at ss_cold took 6.4-8.1 us.
- Fix: MR1's gate is VINT itself and its drain PREF. While VINT is above
  the preset level MR1 pulls PREF towards VP, which drives the switch fully
  on, and the preset settles where MR1 carries its 4 uA: the same level as
  the former diode. Wake-up at ss_cold 7.51-8.07 us over the 8 draws.

## Wake-up 14.1 us on a draw: the DC reference restarted from zero
- Run: `signoff sim signoff/trokel.toml wakeup --corner ss_cold --samples 16`
  (and ss_hot), on the 60 us record with each polarity judged against its
  own final value 50-60 us after WAKE (row wakeup_3sigma).
- Seen: seed 12 read 14.15 us at ss_cold and 10.41 us at ss_hot, the other
  draws 8.0-8.7 us; mean + 3 sigma 13.1 us (ss_cold) and 10.2 us (ss_hot).
  The former 25 us record passed these draws: its final value, taken 17-25
  us after WAKE, was still rising.
- Cause: C_D is shorted in power-down, so VD starts at VR. After the boost
  window the loop settles on the polarity that the offsets favour (-3.6 and
  -1.1 dB at 11.5-12.5 us on seed 12), so only that polarity fires and only
  its pump moves VD, by the firing excess less the pump's threshold:
  3.9 fC a period, 2.5 mV/us, to the settled 0.11 V at about 55 us. The
  pumps cannot be made much faster: one side's excess in this state is what
  each side delivers in the settled loop, so their speed and the settled
  ripple on VD grow together.
- Attempts on seed 12 (ss_cold; ss_hot where given), each missing:
  I_PC doubled, 14.2 us; transconductor tail doubled, 14.9 us, and four
  times, 14.9 us; C_D a quarter, 13.5 us, and an eighth, 11.2 us (VD
  ripple 23 mV when settled); tail four times with C_D an eighth, 9.99 and
  9.52 us, not kept for its 0.01 us of margin and the settled ripple. With
  VD held at its settled 0.11 V the same draw takes 8.56 us. Each group of
  the comparator's mirrors at four times its area moved the settled VD by
  -14 to +4 mV, so most of the correction is the gain cell's offsets.
- Fix: an acquisition path while BOOST. A small lvt pair compares Z with
  ZR, where Z sits when no current flows into it, and moves VD by about
  30 nA either way: the correction follows the sign of Z's current, so it
  reaches the mean of I_A - I_B during the boost window, and the pumps
  trim it afterwards. The first cut took its tail from I_PC's reference,
  which starts about 2 us after EN_LOOP: VD reached 45 of 110 mV in the
  window (seed 12, 8.37 us). From IA, up since the bias stage, VD is within
  the window's ripple of its settled value by 7 us: seed 12 8.60 us
  (ss_cold) and 7.76 us (ss_hot); 16 draws each, 8.14-8.66 and
  7.76-8.69 us, mean + 3 sigma 9.14 us at ss_hot.

## Comparator bench and model fit timed out after the acquisition path
- Run: `.ci/run` on a clean clone of the revision that added the DC
  reference's acquisition path.
- Seen: the comparator bench at ss_cold passed its 30 minutes (19 minutes
  before) and the model fit's common-mode step at ss_hot its 10 minutes,
  so knee_shift, model_attack and model_release had no value; the other
  rows held.
- Cause: with BOOST low the acquisition tail was switched off at its top,
  so its six series nodes, the pair's common source NQT and the mirror's
  gate NQA connected to nothing but off devices, and the gmin stepping that
  the bench's DC sweeps already fall back to took longer on them. A
  pull-down on NQT alone left the series nodes floating (a scratch run,
  stopped).
- Fix: the switch XQS sits below the series stack, which then holds its
  nodes at VDD with no current; XQP pulls NQT and XQZ pulls NQA to VSS
  while BOOST is low, which also keeps the pair and QN off. The model fit at
  ss_hot then took 4 minutes (model_attack 2.81 %, model_release 14.4 us).
  In the next whole run (7d9fe05) every other row and the three faults
  passed, but the comparator bench still passed the 15 minutes it had been
  given at every corner (its DC sweeps fall back to gmin stepping at every
  point, as before the acquisition path); run alone on 7cd06ab it took 25.3
  minutes for the four corners. Its allowance became 45 minutes (the sweeps
  were later cut: see the whole run over CI's two hours, below).

## Wake-up: one polarity 2 dB low after the boost window
- Run: `signoff sim signoff/trokel.toml wakeup --corner ss_cold --samples 16
  --at wake_ns=0,148` on e624e86 (row wakeup_late), VD, VR, Z and ZR also
  recorded in a scratch copy of the deck.
- Seen: mean + 3 sigma of the late distance 2.19 dB (WAKE at 0 ns) and
  3.14 dB (148 ns, which the clock catches one period later); draws 6 and
  15 at 148 ns read 2.20 and 2.13 dB and woke in 10.8 and 10.6 us. At
  ss_hot, 8 draws at 148 ns: 1.92 dB.
- Cause: VD ends the window 76 mV above to 13 mV below its settled value.
  The acquisition nulls the duty of Z about ZR, which reads 0.52-0.56 once
  the pumps have settled at ss_cold (Z returns late from its positive
  swing), and its pull on VD is the duty's imbalance, a few % once the tone
  at Z has grown: VD is set early in the window, at low gain, where the
  offsets that scale with the gain are small. After the window the pumps
  walked VD at about 2.7 mV/us while the loop held the polarity that the
  residual favours at the knee and the other one low.
- Attempts (ss_cold, 16 draws, mean + 3 sigma of late_db):
  1. Acquisition reference on a divider tap 1.2 % of VDD above ZR, tail
     20 nA: 1.78 dB (0 ns), 2.65 dB (148 ns); the acquisition no longer
     reached the largest offsets. Misses.
  2. C_D halved, tail 18 nA: 2.51 dB (148 ns). Misses.
  3. C_D a third, tail 18 nA: 2.004 dB (148 ns), wake-up at most 8.67 us.
     Misses.
- Fix: C_D a quarter (0.17 pF), tail 18 nA: the pumps, whose currents are
  unchanged, move VD four times faster, so the residual is trimmed within
  a few us of the window's end. 1.78 dB (0 ns) and 1.76 dB (148 ns),
  every draw at most 1.32 dB, wake-up 8.19-8.83 us; compress at ss_cold
  (8 draws) 0.22-0.79 dB, peak spread at most 0.06 dB.

## Model fit stalled at ss_hot after the change to C_D
- Run: `.ci/run` on clean clones of 58ed905 (C_D a quarter, acquisition
  tail 0.42/20) and of cecd0ec (tail 0.5/20).
- Seen: the model fit's common-mode step (fit_cm) at ss_hot passed its 10
  minutes, so model_attack and model_release had no value and the planted
  fault on the release's stop switch could catch nothing; every other row
  held. The same deck took 9 s at tt.
- Cause: the transient stalls with the trapezoidal rule on a circuit that
  is static after 15 ns (no node moves by 1 mV; BOOST low). The stall
  follows small changes: a scratch copy ran in 5-11 s with the tail at
  0.42/12, 0.42/18 or 0.5/20 (junctions left at 0.12 um^2) and stalled with
  C_D back at 0.65 pF; the committed 0.5/20 stalled again, as did the
  record cut to 50 ns (70 ns ran), and a maximum step of 0.5 or 1 ns did
  not help.
- Fix: the deck integrates with Gear (`.option method=gear` in
  model/fit.py's CM step): 3 s for 50 ns and 17 s for the whole 5 us at
  ss_hot, on the netlist of 58ed905 as on that of cecd0ec. The tail is
  back at 0.42/20: at 0.5/20 (21 nA) the whole run of cecd0ec, stopped
  before its end, read the late distance from final at 2.12 dB (ss_cold,
  WAKE at 0 ns, 16 draws; worst draw 1.76 dB), against 1.78 dB at 18 nA.

## Whole run over CI's two hours
- Run: CI's `.ci/run` on 7da3bed; the whole run of 58ed905 here (8 cores,
  84 minutes), timed from each run's folder.
- Seen: CI stopped at its 7200 s with the spec check alone at 6906 s, so
  the faults check did not finish and the drawn cells' configurations
  never ran. The runs of
  58ed905 summed about 28400 s: 112 wake-up runs of about 130 s (60 us
  records with the sequencer's clock edges), and the comparator bench 1340 s
  a corner, the last 1600 s of the spec check.
- Cause: every point of the comparator bench's DC sweeps falls back to
  gmin stepping (3000 points); each clock edge of the wake-up bench costs
  about 14 time steps through the kit buffers, to the record's end; the 16
  wake-up runs a corner of wakeup_3sigma at the default phase repeated
  wakeup_late's at 0 ns (same draws, same figures).
- Attempt: KLU for the linear solves (61ee8b5). One wake-up run alone took
  111 s against 143 s with the same figures, but in the whole run on it
  the start-up runs took 67 s against 17 s, THD 106 s against 55 s and
  wake-up 166 s against 131 s; stopped, and KLU left out.
- Fix: the comparator's sweeps run first on a coarse grid and then on the
  former grid across each polarity's band only (tt alone: 22.3 minutes
  before, 4.7 after, the same thresholds to four digits); the wake-up
  bench's clock stops after 72 cycles, 8 us after the sequencer holds its
  run state (ss_cold sample 5 at 0 ns: 74 s against 118 s, t_us 8.576
  against 8.577 us, late_db 1.323 against 1.318 dB; a 20 ns time step
  in place of 10 ns read 1.322); wakeup_3sigma on the runs of
  wakeup_late, 96 wake-up runs in all. The whole run of 80c4694 here took 56 minutes (spec check 2899 s against
  4683 s), every row and fault passing; its figures equal those of
  58ed905's run to four digits in the results table, but for late_db
  1.778 against 1.775 dB and knee_shift 0.00081 against 0.00078 dB.
