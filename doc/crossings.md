# Corner crossings

The specification ("The check") asks, before the corners count as closed,
for each block's shortest bench once, outside CI, at the crossings that the
ranges allow: slow and cold, fast and hot at low supply, passives against
transistors. Where a block stops working or misses a row there, it is mended
and the case kept as a row, or listed. This page records those runs on the
schematic netlists, made before the gain cell and follower were drawn; they
were not run again on the extracted core. Nothing here changes a circuit.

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

From `make -j3 crossings` on the revision of the README's results (after the
comparator's final sizes: configuration `crossings`, schematic, no mismatch
except on floor_gain, whose row draws 8 seeds). "Limit" is the row that
holds the figure at the sign-off corners (locked rows from
`signoff/trokel.limits.toml`, project rows from `signoff/trokel.toml`). Each
figure is the worst that the row reads at that crossing (bandwidth: the
lower of 0 and 30 dB; stability: the least margin of the three gain points).

| row (bench) | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| bandwidth (bandwidth), MHz | at least 10 | 22.3 met | 17.1 met | 19.1 met | 19.4 met |
| knee_shift (comparator), dB | at most 1 | 0.014 met | 0.027 met | 0.007 met | 0.014 met |
| comparator_gain (comparator) | at least 20 | 28.4 met | 21.4 met | 32.4 met | **19.1 missed** |
| cell_cm_stability (stability), deg | at least 45 | 63.8 met | 66.7 met | 61.0 met | 67.1 met |
| comparator_cm_stability (stability), deg | at least 45 | 57.0 met | 72.0 met | 61.1 met | 75.8 met |
| follower_stability (stability), deg | at least 45 | 76.6 met | 76.0 met | 75.1 met | 77.3 met |
| startup (startup, 1 us ramp), us | at most 2 | 1.01 met | 1.22 met | 0.96 met | 1.11 met |
| supply (supply), uA | at most 190, at tt only | 52.3 | 65.1 | 59.4 | **no figure** |
| floor_gain (supply), dB, 8 seeds | -1.5 to +0.5 | -0.19 met | -0.99 met | -0.99 met | -0.25 met |
| function (loop), dB | at most 2 | 1.44 met | 1.29 met | 1.27 met | 0.88 met |

What misses, and why:

1. **comparator_gain 19.1 at ff_rc_high** (ff, 27 C, 1.8 V, passives high),
   against 20.3 at ff_hot, 24.8 at tt. The fast corners give the lowest
   gain: the attack mirrors are ratios of single devices of unequal width at
   L = 0.5 um, and the kit's models scale current with width there less at
   ff than at ss (nfet 3/0.5 against 0.5/0.5 copies 4.13 x at ff, 5.66 x at
   tt, 7.79 x at ss, drawn 6). Kept as a case (this list and
   `doc/failures.md`); the row at the sign-off corners is met.
2. **supply prints no idd_ua at ff_rc_high**: the bench refuses because S2
   is still above its 10 mV check in the 30-40 us window: with high
   resistors the preset is deeper (V_P = 4 uA x RP) and with high capacitors
   C_INT is larger, so the release from the preset to the unity floor ends
   at about 30 us (18 us with typical passives). No row is missed (the
   supply row holds at tt; floor_gain is met there). Listed in
   `doc/failures.md`.

An earlier set on the previous comparator also found the bandwidth bench
not loading (a stale comparator instance, since mended) and the current
gain at 9-13 (since raised); both are in `doc/failures.md`.

## Runs besides the set

- Sign-off corners for the comparator, to tell a crossing's miss from the
  block's: `signoff sim signoff/trokel.toml comparator --corner tt`,
  `ss_cold`, `ff_hot` (a_c 24.8, 25.5, 20.3).
- Release at the two crossings whose capacitors are high, since the supply
  run showed a slow release there (on the previous comparator, not repeated
  on this one):
  `signoff sim benches/crossings.toml release --corner ff_rc_high --samples 0`
  gives t_us = 31.3 and final_db = 0.35; at `ss_cold_hv` 35.2 us and
  -0.17 dB (row release at most 40 us, judged on mismatch draws; these are
  the nominal runs, printed only).
