# Corner crossings

The specification ("The check") asks, before the corners count as closed,
for each block's shortest bench once, outside CI, at the crossings that the
ranges allow: slow and cold, fast and hot at low supply, passives against
transistors. Where a block stops working or misses a row there, it is mended
and the case kept as a row, or listed. This page records those runs on the
schematic netlists (no block is drawn yet). Nothing here changes a circuit.

## The crossings

| crossing | process | VDD | temp | res, cap | what it crosses |
|---|---|---|---|---|---|
| `ss_cold_hv` | ss | 1.98 V | -40 C | high | slow and cold at the high supply (ss_cold is at 1.62 V) |
| `ff_hot_lv` | ff | 1.62 V | 85 C | low | fast and hot at the low supply (ff_hot is at 1.98 V) |
| `ss_rc_low` | ss | 1.8 V | 27 C | low | slow transistors, low resistors and capacitors |
| `ff_rc_high` | ff | 1.8 V | 27 C | high | fast transistors, high resistors and capacitors |

The first two keep the passives of the sign-off corner of the same process
and temperature (ss_cold high, ff_hot low), so that only the supply crosses.

## How they are run

`benches/crossings.toml` includes `signoff/trokel.toml` (and through it the
locked `signoff/trokel.limits.toml`) and adds the four crossings as
`[[corner]]` entries. signoff accepts this: included files add up, and
adding corners overrides nothing; `signoff validate benches/crossings.toml`
reads it, and `signoff run benches/crossings.toml --only lock` passes (the
configuration includes the locked limits; it needs no limits file of its own
name). It lies outside `signoff/`, so CI never runs it, and it must never be
run whole with `signoff run` (that would run every bench and fault at eight
corners). It gives the same cells, benches and rows as the sign-off
configuration, so every row whose figure a bench prints is judged at the
crossing.

`signoff sim` judges a row at the corner that it is given even where the
sign-off configuration holds the row at tt alone (`supply`, `function_tt`):
at a crossing those two are printed for reading, and hold nothing.

    make crossings        # 24 runs, one at a time
    make -j3 crossings    # at most three at a time

Each run is `signoff sim benches/crossings.toml BENCH --corner CROSSING`
(the start-up bench with `--at ramp_us=1`), with its log in
`build/crossings/CROSSING/BENCH.log` and its folder beside it;
`build/crossings/rows.txt` collects the rows. The target fails if a run
gives no figure for a row or misses one. `make test` does not run it. With
`-j3` the set took 4.7 minutes on this machine (the comparator runs 1.8-4.6
minutes each).

| block | bench |
|---|---|
| gain cell | `bandwidth` (atten 0 and 30 dB), `comparator` |
| comparator | `comparator` (thresholds, knee shift, current gain) |
| follower, gain-cell and comparator loops | `stability` |
| bias and start-up | `startup` (1 us ramp), `supply` |
| integrator and whole loop | `loop` (50 us) |

## Figures

From `make -j3 crossings` on this revision (configuration `crossings`,
schematic, no mismatch). "Limit" is the row that holds the figure at the
sign-off corners (locked rows from `signoff/trokel.limits.toml`, project rows
from `signoff/trokel.toml`); a figure with no row is printed only.

| bench: figure | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bandwidth: f3db_mhz, 0 and 30 dB | at least 10 MHz | **no figure** | **no figure** | **no figure** | **no figure** |
| comparator: knee_shift_db | at most 1 dB (knee_shift) | 0.015 met | 0.020 met | 0.009 met | 0.010 met |
| comparator: a_c | at least 20 (comparator_gain) | **12.2 missed** | **9.52 missed** | **13.2 missed** | **9.05 missed** |
| comparator: thr_pos_g0_ua / thr_neg_g0_ua | no row | 0.924 / 0.932 | 0.974 / 0.958 | 0.933 / 0.944 | 0.981 / 0.958 |
| comparator: thr_pos_g30_ua / thr_neg_g30_ua | no row | 0.923 / 0.931 | 0.976 / 0.960 | 0.933 / 0.943 | 0.982 / 0.959 |
| comparator: pulse_ns | no row | 116.9 | 134.1 | 108.6 | 161.9 |
| stability: cell_cm_pm_deg (fc MHz) | at least 45 deg (cell_cm_stability) | 63.8 (2.11) met | 66.7 (0.96) met | 61.0 (1.74) met | 67.1 (1.22) met |
| stability: comp_cm_pm_deg (fc MHz) | at least 45 deg (comparator_cm_stability) | 57.9 (4.19) met | 68.8 (4.16) met | 58.3 (4.72) met | 72.8 (3.82) met |
| stability: follower_pm_deg (fc MHz) | at least 45 deg (follower_stability) | 76.6 (30.3) met | 76.0 (26.6) met | 75.2 (29.6) met | 77.3 (27.1) met |
| stability: comp_ls_pm_deg (fc MHz) | no row | 56.2 (4.57) | 64.1 (4.44) | 57.4 (5.06) | 70.0 (3.94) |
| stability: cell_cm_pm_step_deg / follower_pm_step_deg | no row (cross-check) | 64.1 / 64.7 | 64.2 / 65.1 | 60.2 / 64.3 | 66.2 / 65.4 |
| startup: t_us, 1 us ramp | at most 2 us (startup) | 0.94 met | 1.22 met | 0.96 met | 1.11 met |
| supply: idd_ua | at most 190 uA at tt only | 50.1 | 59.6 | 54.8 | **no figure** |
| supply: floor_gain_db | at most 0.5 dB (floor_gain) | -0.40 met | -0.79 met | -0.79 met | -0.44 met |
| supply: s2max (V) | the bench's own check, at most 0.01 | 0.0017 | 0.0022 | 0.0019 | **0.0103** |
| loop: err_db | at most 2 dB (function) | 0.45 met | 0.64 met | 0.46 met | 0.69 met |

What fails, and why:

1. **bandwidth gives no figure at any corner**, the crossings and tt alike
   (`signoff sim signoff/trokel.toml bandwidth --corner tt` fails the same
   way): ngspice stops on "Too few parameters for subcircuit type
   trokel_comparator". `benches/bandwidth.sp` instantiates the comparator
   without the PRESET port that it gained in its rewrite (`benches/comparator.sp`
   ties it to 0). The same stale line is in `benches/noise.sp`,
   `benches/gaincell_dc.sp` and `benches/mirrors.sp`. The bench is not mended
   here. A local copy with PRESET tied to 0 (not committed; configuration
   `build/tmp/bwfix.toml` with the same corners) gave 22.3 MHz at
   ss_cold_hv, 17.1 at ff_hot_lv, 19.1 at ss_rc_low, 19.4 at ff_rc_high,
   against 19.2 at tt and 16.9 at ss_hot; at 30 dB no -3 dB point below
   1 GHz at any of them. Those figures are not from a committed bench.
2. **comparator_gain is missed at every crossing, and at the sign-off corners
   too**: `signoff sim signoff/trokel.toml comparator --corner C` on this
   revision gives a_c = 10.9 at tt, 10.6 at ss_cold and 9.88 at ff_hot (the
   README's 469 is from an earlier comparator). The positive half-cycle
   reaches 21-23 at ss and 11-16 at tt and ff, the negative one 9-13
   everywhere; the row takes the lower. The block does its job (the knee
   thresholds are 0.92-0.98 uA and move by at most 0.02 dB with gain, and the
   whole loop holds 0.45-0.69 dB), but its attack current rises over twice
   the overdrive that the design's 24 x predicts. Cause, read from a copy of
   the tt run deck with 0 V meters in the attack path (DC sweep at unity
   gain): at i = +1.05 uA the clamp NCL carries 108 nA, NXP 603 nA (5.6 x,
   drawn 6 x) and the attack 1.77 uA (2.9 x of NXP, drawn 4 x); at
   i = -1.05 uA the clamp PCL carries 119 nA, NXN 461 nA (3.9 x, drawn 6 x)
   and the attack 1.29 uA (2.8 x). The attack mirrors are ratios of single
   devices of unequal width at L = 0.5 um, and the kit's pfet_01v8 does not
   scale with width there: on single devices in saturation at 100 nA (tt),
   4/0.5 against a 1/0.5 diode copies 1.60 x (drawn 4), 2/0.5 against 1/0.5
   1.13 x (drawn 2), while 1/0.5 against 1/0.5 copies 1.02 x; nfet 3/0.5
   against 0.5/0.5 copies 5.66 x at tt, 4.13 x at ff, 7.79 x at ss (drawn 6),
   which is why the fast crossings are lowest. Likely mend, in
   `spice/trokel_comparator.sp`: ratios of repeated identical units, as in
   the bias block. Listed in `doc/failures.md`.
3. **supply prints no idd_ua at ff_rc_high**: the bench refuses because S2
   reaches 10.3 mV in its 30-40 us window (its check is 10 mV). The supply
   row holds at tt only, and floor_gain is met there (-0.44 dB), so no row is
   missed; the block works, and the figure is missing because the loop is
   still releasing from the preset at 30 us. From a copy of the run deck
   writing S2 and VINT: S2 falls below 10 mV at 30.1 us at ff_rc_high, at
   18.2 us with the same ff, 27 C, 1.8 V and typical resistors and
   capacitors, and at 7.7 us with low ones. High resistors put the preset
   deeper (V_P = 4 uA x RP, kit poly: S2 256 mV at 1.2 us against 214 mV
   typical) and high capacitors make C_INT (MIM) larger, so the release at
   I_rel from the preset to the unity floor is slower. Listed in
   `doc/failures.md`.

Everything else meets the row that holds it at the sign-off corners.

## Runs besides the set

- Sign-off corners for the comparator, to tell a crossing's miss from the
  block's: `signoff sim signoff/trokel.toml comparator --corner tt`,
  `ss_cold`, `ff_hot` (figures in item 2).
- Release at the two crossings whose capacitors are high, since the supply
  run showed a slow release there:
  `signoff sim benches/crossings.toml release --corner ff_rc_high --samples 0`
  gives t_us = 31.3 and final_db = 0.35; at `ss_cold_hv` 35.2 us and
  -0.17 dB (row release at most 40 us, judged on mismatch draws; these are
  the nominal runs, printed only).
