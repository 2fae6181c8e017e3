# Model records

Long records of the real-number model (model/trokel_agc.sv) at its default
parameters, the tt fit of model/fit.py, outside CI. Made by

    make model-records          # python3 model/records.py all --out build/model_records

(Verilator 5.046, 2 ns step; 22 s in all). The CSVs are in
build/model_records/ and are not committed. Every run is listed; a run that
the measure refuses is kept with its reason.

## The model against the transistors (row model_attack)

`signoff sim signoff/trokel.toml model --corner C` fits the model at corner C
from block runs (the drawn gain cell and follower extracted, the other blocks'
schematics) and runs it and the transistors' attack bench; the time is the
measure package's settle function on both.

| corner  | model (us) | transistors (us) | error | floor gain | I_att (uA) | T_D rising / falling (ns) | W_CM (/us) |
|---------|-----------:|-----------------:|------:|-----------:|-----------:|--------------------------:|-----------:|
| tt      | 2.798 | 2.842 | 1.6 % | -0.27 dB | 2.89 | 103 / 65 | 3.2 |
| ss_cold | 3.207 | 3.307 | 3.0 % | -0.71 dB | 2.08 | 122 / 85 | 5.7 |
| ff_hot  | 2.723 | 2.836 | 4.0 % | -0.02 dB | 3.51 |  98 / 55 | 1.7 |
| ss_hot  | 2.934 | 3.246 | 9.6 % | -0.82 dB | 2.97 | 125 / 70 | 3.5 |

From the whole run of `.ci/run` on a clean clone of revision 3f9db31 (the
model and model_rel benches of `signoff run signoff/trokel.toml`). Model
release (release bench's stimulus): 15.7, 18.4, 15.1, 15.8 us. Fitted local
V_S of the first segment: 51.5, 44.1, 59.3, 59.3 mV. Release rates I_slow /
I_fast: 68 / 350, 55 / 268, 66 / 406, 81 / 414 nA; FIRE's hold 6.2, 6.2,
7.4, 6.0 us. The model carries the gain cell's class-A sides with their
common-mode loop (rate W_CM, fitted from an overload step), because after a
25 dB step the transistors' output overshoots I_O and then stands near zero
for about 0.7 us; the ss_hot gap is the shape of that recovery, which the
model's single rate draws shorter and slower. The plot doc/model_attack.png
is from an earlier revision's run at ss_cold.

## Compression (knee +0 to +40 dB, 500 kHz)

`python3 model/records.py compress`: settled peak (worst half period of the
last 4 cycles of 100 us, measure/compress.py) against the 1 uA knee.

| input re knee | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 dB |
|---|---|---|---|---|---|---|---|---|---|
| peak error (dB) | -0.28 | +0.47 | +0.47 | +0.47 | +0.46 | +0.44 | +0.41 | +0.39 | +0.39 |

Every level from +1 to +40 dB in 1 dB steps lies between +0.39 and +0.47 dB,
and +0 dB (on the floor) at -0.28 dB (the row compression allows 2 dB). The
model holds no DC offset and no mismatch, so this is the loop's own error:
the proportional attack settles where a half-cycle's attack charge meets the
slow release, about 133 nA over K at tt.

## THD and settled peak against frequency (knee +20 dB)

`python3 model/records.py thd`: harmonics 2-10 over the last 10 periods of
200 us (measure/thd.py), peak as above.

| f (kHz) | 100 | 200 | 300 | 500 | 700 | 1000 | 1500 | 2000 |
|---|---|---|---|---|---|---|---|---|
| THD (dBc) | -24.7 | -30.1 | -33.4 | -37.9 | -41.0 | -44.6 | -49.4 | -53.7 |
| peak error (dB) | +0.35 | +0.35 | +0.40 | +0.46 | +0.50 | +0.57 | +0.74 | +0.97 |

The distortion is the loop's own: the attack acts within each half-cycle, so
at low tone frequencies the gain moves inside the lobe that set it off and
the lobe's top is flattened. It falls with frequency as a lobe grows short
against the release's droop per lobe. The transistors' own figure is the thd
bench's (500 kHz, -39.1 to -41.3 dBc at the four corners); this record is
the model's alone.

## Wake-up time against input level

`python3 model/records.py wakeup`: power-down until WAKE at 2 us, then bias
and preset 1 us, loop and boost 6 us, then run; time from WAKE until the
envelope last enters +-2 dB of final (bench wakeup's measure).

| input re knee | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 dB |
|---|---|---|---|---|---|---|---|---|---|
| wake-up (us) | 6.44 | 7.63 | 7.83 | 7.84 | 7.83 | refused | refused | refused | refused |

From knee +25 dB up the measure refuses: the preset (V_P, about -30 dB)
puts the output within 10 dB of its final value at once (-6.5, -1.5, +3.1,
+7.6 dB), so the bench's measure has no rise from below to time (a record
of the measure's scope, not a failure of the loop). Below, the times of
7.6-7.8 us sit just after the boost's end (7 us after WAKE).

## Attack and release against step size

`python3 model/records.py steps`: attack from knee +5 dB (event at 30 us),
release to knee +5 dB (event at 20 us, 150 us record); settle's least step is
the bench's (6 dB up, 20 dB down) or half the step when that is smaller.

| step (dB) | 10 | 15 | 20 | 25 | 30 | 35 |
|---|---|---|---|---|---|---|
| attack (us) | refused | 2.31 | 2.49 | 2.80 | 4.03 | 6.00 |
| release (us) | 7.9 | 9.9 | 12.3 | 15.7 | 20.8 | 26.5 |

The 10 dB step up is refused: the first period after it is only 4.0 dB above
final (the attack is done within that period). The release runs on the fast
rate until the output reaches the knee, and grows with the step as the VINT
span over I_fast; it is steeper than linear in dB because the law steepens
towards -30 dB. Beyond 25 dB the attack grows: the larger step leaves more
VINT to cover through the steep end of the law, with the attack current
saturated.
