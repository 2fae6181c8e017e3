# Model records

Long records of the real-number model (model/trokel_agc.sv) at its default
parameters, the tt fit of model/fit.py, outside CI. Made by

    make model-records          # python3 model/records.py all --out build/model_records

(Verilator 5.046, 2 ns step; 21 s in all). The CSVs are in
build/model_records/ and are not committed. Every run is listed; a run that
the measure refuses is kept with its reason.

## The model against the transistors (row model_attack)

`signoff sim signoff/trokel.toml model --corner C` fits the model at corner C
from block runs (the drawn gain cell and follower extracted, the other blocks'
schematics) and runs it and the transistors' attack bench; the time is the
measure package's settle function on both.

| corner  | model (us) | transistors (us) | error | floor gain | I_att (uA) | T_D rising / falling (ns) | W_CM (/us) |
|---------|-----------:|-----------------:|------:|-----------:|-----------:|--------------------------:|-----------:|
| tt      | 2.728 | 2.744 | 0.6 % | -0.13 dB | 2.89 | 103 / 68 | 3.8 |
| ss_cold | 2.910 | 2.920 | 0.3 % | -0.13 dB | 2.08 | 119 / 94 | 607 |
| ff_hot  | 2.642 | 2.712 | 2.6 % | -0.14 dB | 3.51 | 100 / 55 | 2.1 |
| ss_hot  | 2.825 | 2.900 | 2.6 % | -0.15 dB | 2.97 | 119 / 77 | 4.6 |

From the whole run of `.ci/run` on a clean clone of revision 53849b4 (the
model and model_rel benches of `signoff run signoff/trokel.toml`). Model
release (release bench's stimulus): 14.4, 16.8, 14.1, 14.4 us. Fitted local
V_S of the first segment: 46.3, 39.6, 53.2, 53.2 mV. Release rates I_slow /
I_fast: 69 / 350, 55 / 268, 75 / 415, 81 / 414 nA; FIRE's hold 6.1, 6.2,
7.4, 6.0 us; hold at the floor 24, 22, 29, 22 nA. The model carries the gain
cell's class-A sides with their common-mode loop (rate W_CM, fitted from an
overload step), because after a 25 dB step the transistors' output
overshoots I_O and then stands near zero for about 0.7 us. At ss_cold that
recovery starts about 1 us late, which one rate cannot draw, and the
least-squares match settles on a rate so fast that the model's sides do not
collapse at all; the attack still agrees within 0.3 % there. The plot
doc/model_attack.png is from an earlier revision's run at ss_cold.

## Compression (knee +0 to +40 dB, 500 kHz)

`python3 model/records.py compress`: settled peak (worst half period of the
last 4 cycles of 100 us, measure/compress.py) against the 1 uA knee.

| input re knee | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 dB |
|---|---|---|---|---|---|---|---|---|---|
| peak error (dB) | -0.15 | +0.31 | +0.31 | +0.30 | +0.29 | +0.27 | +0.24 | +0.21 | +0.21 |

Every level from +1 to +40 dB in 1 dB steps lies between +0.21 and +0.31 dB,
and +0 dB (on the floor) at -0.15 dB (the row compression allows 2 dB). The
model holds no DC offset and no mismatch, so this is the loop's own error:
the proportional attack settles where a half-cycle's attack charge meets the
slow release, about 130 nA over K at tt.

## THD and settled peak against frequency (knee +20 dB)

`python3 model/records.py thd`: harmonics 2-10 over the last 10 periods of
200 us (measure/thd.py), peak as above.

| f (kHz) | 100 | 200 | 300 | 500 | 700 | 1000 | 1500 | 2000 |
|---|---|---|---|---|---|---|---|---|
| THD (dBc) | -24.1 | -29.5 | -32.7 | -37.0 | -40.1 | -43.7 | -48.5 | -52.9 |
| peak error (dB) | +0.18 | +0.18 | +0.23 | +0.29 | +0.33 | +0.39 | +0.54 | +0.75 |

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
| wake-up (us) | 6.44 | 7.66 | 7.85 | 7.85 | 7.83 | refused | refused | refused | refused |

From knee +25 dB up the measure refuses: the preset (V_P, about -30 dB)
puts the output within 10 dB of its final value at once (-7.5, -2.5, +2.2,
+6.6 dB), so the bench's measure has no rise from below to time (a record
of the measure's scope, not a failure of the loop). Below, the times of
7.7-7.9 us sit just after the boost's end (7 us after WAKE).

## Attack and release against step size

`python3 model/records.py steps`: attack from knee +5 dB (event at 30 us),
release to knee +5 dB (event at 20 us, 150 us record); settle's least step is
the bench's (6 dB up, 20 dB down) or half the step when that is smaller.

| step (dB) | 10 | 15 | 20 | 25 | 30 | 35 |
|---|---|---|---|---|---|---|
| attack (us) | refused | refused | 2.42 | 2.73 | 4.08 | 6.32 |
| release (us) | 7.6 | 9.4 | 11.7 | 14.4 | 19.8 | 24.7 |

The 10 and 15 dB steps up are refused: the first period after them is only
3.9 and 5.8 dB above final (the attack is done within that period). The release runs on the fast
rate until the output reaches the knee, and grows with the step as the VINT
span over I_fast; it is steeper than linear in dB because the law steepens
towards -30 dB. Beyond 25 dB the attack grows: the larger step leaves more
VINT to cover through the steep end of the law, with the attack current
saturated.
