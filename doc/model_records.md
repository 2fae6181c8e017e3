# Model records

Long records of the real-number model (model/trokel_agc.sv) at its default
parameters, the tt fit of model/fit.py, outside CI. Made by

    make model-records          # python3 model/records.py all --out build/model_records

(Verilator 5.046, 2 ns step; 19 s in all). The CSVs are in
build/model_records/ and are not committed. Every run is listed; a run that
the measure refuses is kept with its reason.

## The model against the transistors (row model_attack)

`signoff sim signoff/trokel.toml model --corner C` fits the model at corner C
from block runs (the drawn gain cell and follower extracted, the other blocks'
schematics) and runs it and the transistors' attack bench; the time is the
measure package's settle function on both.

| corner  | model (us) | transistors (us) | error | floor gain | I_att at 0 / -25 / -30 dB (uA) | T_D (ns) |
|---------|-----------:|-----------------:|------:|-----------:|-------------------------------:|---------:|
| tt      | 2.370 | 2.569 | 7.7 % | -0.35 dB | 2.94 / 2.94 / 2.94 |  93 |
| ss_cold | 2.699 | 2.891 | 6.7 % | -0.79 dB | 2.16 / 2.16 / 2.16 | 118 |
| ff_hot  | 2.400 | 2.565 | 6.4 % | -0.09 dB | 3.55 / 3.55 / 3.55 |  83 |
| ss_hot  | 2.556 | 2.756 | 7.3 % | -0.91 dB | 3.13 / 3.13 / 3.12 | 112 |

From the whole run of `.ci/run` on a clean clone (the model bench of
`signoff run signoff/trokel.toml`). Model release (release bench's
stimulus): 27.3, 33.9, 24.8, 27.7 us. Fitted local V_S of the first
segment: 51.6, 44.2, 59.3, 59.3 mV; the law steepens to 126-172 mV a segment
at -30 to -35 dB. Before the comparator's output switch became a
transmission gate, the saturated attack current fell to 0.15 uA at -30 dB
at ss -40 C (1.34 uA at ss 85 C) and the model missed by 13 % there; the
comparator is still measured at 0, -20, -25 and -30 dB
(doc/failures.md). The plot doc/model_attack.png is from that earlier run
at ss_cold.

## Compression (knee +0 to +40 dB, 500 kHz)

`python3 model/records.py compress`: settled peak (worst half period of the
last 4 cycles of 100 us, measure/compress.py) against the 1 uA knee.

| input re knee | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 dB |
|---|---|---|---|---|---|---|---|---|---|
| peak error (dB) | -0.35 | -1.00 | -0.97 | -0.88 | -0.56 | -0.43 | -0.25 | -0.11 | -0.11 |

Every level from +0 to +40 dB in 1 dB steps lies between -1.00 and -0.11 dB
(the row compression allows 2 dB). The model holds no DC offset and no
mismatch, so this is the loop's own error: the proportional attack settles
where the attack charge a cycle meets the release, a little below the knee.

## THD and settled peak against frequency (knee +20 dB)

`python3 model/records.py thd`: harmonics 2-10 over the last 10 periods of
200 us (measure/thd.py), peak as above.

| f (kHz) | 100 | 200 | 300 | 500 | 700 | 1000 | 1500 | 2000 |
|---|---|---|---|---|---|---|---|---|
| THD (dBc) | -19.0 | -22.3 | -26.4 | -25.6 | -29.5 | -32.7 | -39.9 | -46.0 |
| peak error (dB) | +0.34 | +0.42 | +0.17 | -0.57 | -0.68 | -0.43 | -0.19 | -0.14 |

The distortion is the loop's own: the attack acts within each half-cycle
(T_D = 93 ns), so at low tone frequencies the gain moves inside the lobe
that set it off, and the lobe's top is flattened. It falls with frequency as
a lobe grows short against the integrator's step per lobe. The transistors'
own figure is the thd bench's (500 kHz); this record is the model's alone.

## Wake-up time against input level

`python3 model/records.py wakeup`: power-down until WAKE at 2 us, then bias
and preset 1 us, loop and boost 6 us, then run; time from WAKE until the
envelope last enters +-2 dB of final (bench wakeup's measure).

| input re knee | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 35 | 40 dB |
|---|---|---|---|---|---|---|---|---|---|
| wake-up (us) | 6.15 | 7.24 | 7.30 | 7.25 | 7.15 | refused | refused | refused | refused |

From knee +25 dB up the measure refuses: the preset (V_P, about -30 dB)
puts the output within 10 dB of its final value at once (-6.1, -1.1, +3.2,
+7.9 dB), so the bench's measure has no rise from below to time (a record
of the measure's scope, not a failure of the loop). Below, the times of
7.2-7.3 us sit just after the boost's end (7 us after WAKE): the boosted
release takes the gain up from -30 dB, and the envelope enters its band once
the boost stops.

## Attack and release against step size

`python3 model/records.py steps`: attack from knee +5 dB (event at 30 us),
release to knee +5 dB (event at 20 us, 150 us record); settle's least step is
the bench's (6 dB up, 20 dB down) or half the step when that is smaller.

| step (dB) | 10 | 15 | 20 | 25 | 30 | 35 |
|---|---|---|---|---|---|---|
| attack (us) | refused | 2.23 | 2.24 | 2.37 | 2.87 | 4.10 |
| release (us) | 8.3 | 13.0 | 19.0 | 27.3 | 41.1 | 55.5 |

The 10 dB step up is refused: the first period after it is only 3.0 dB above
final (the attack is done within that period). The release grows with the
step as the VINT span over I_rel, and steeper than linear in dB because the
law steepens (V_S from 52 to 172 mV a segment): 35 dB takes 55 us. Beyond 25 dB the
attack grows: the larger step leaves more VINT to cover through the steep
end of the law, with the attack current saturated.
