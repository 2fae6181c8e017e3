# Trokel

Trokel is a baseband automatic gain control macro on SKY130 for the
current-mode receive chain of a duty-cycled low-power radio. It holds the
output current handed to the channel filter within 2 dB of a 1 uA-peak knee
while the mixer's output current spans 30 dB, and it comes out of power-down
with a settled gain inside a packet preamble. It is an output-controlled AGC
with infinite compression in the current domain, after Serdijn, van der
Woerd, Davidse and van Roermund, "A Low-Voltage Low-Power
Fully-Integratable Automatic Gain Control for Hearing Instruments" (IEEE
JSSC, 1994), sections II to IV, in weak-inversion CMOS.

```
            mixer                                             channel filter
  INP,INN ──►┌──────────── trokel_gaincell ─────────────────┐──► OUTP,OUTN (I_O ± i)
             │ M1 in (I_O/G ± i/G)  M2 out  M2' replica (1/2) │
             │ CM loop on the output side (M3 vs I_O)         │
             └──▲ S2 (G = exp(-(S2 - VSS)/U_T), G <= 1) ──┬───┘
                │                                         │ RP, RN: I_O/2 ± i/2
      ┌─────────┴────────┐                       ┌────────▼─── trokel_comparator ┐
      │ trokel_follower  │◄── VINT ──┬───────────│ |i| > knee, both half-cycles: │
      │ flipped follower │           │           │ I_att into VINT               │
      └───────┬──────────┘   ┌───────┴───────────┴───────────────────────────────┘
              │ FLOOR        │ trokel_integrator: C_INT 20 pF MIM, I_rel, 8 x I_rel
              └─────────────►│ boost, release stop and hold at the floor, preset
                             └───────────────────────────────────────────────────
  IBC, IBT, IKNEE ──► trokel_bias (mirrors, PREF, power-down) ──► every block
  CLK, RST_N, WAKE ──► trokel_seq (rtl/, SystemVerilog) ──► EN_BIAS, EN_LOOP, PRESET, BOOST
```

Blocks: `spice/trokel_gaincell.sp`, `spice/trokel_comparator.sp`,
`spice/trokel_integrator.sp`, `spice/trokel_follower.sp`,
`spice/trokel_bias.sp`, top `spice/trokel_agc.sp`; sequencer
`rtl/trokel_seq.sv`. Benches are plain ngspice decks in `benches/`; their
envelopes, times and THD come from `measure/` (Python, numpy and scipy).
Design review: `doc/design_review.rst`; design failures met on the way:
`doc/failures.md`.

## Results

Every figure below is from `signoff run signoff/trokel.toml` (configuration
`trokel`, kind models), on the schematic netlists (no block is drawn yet),
transistors throughout; "worst" is the worst over the corners tt, ss_cold,
ff_hot, ss_hot unless the row names fewer (supply at tt, power-down at
ff_hot, as the specification states). Rows not met stand in
`signoff/pending`, with the parts of the specification not built yet: the
gain-cell layout, the real-number model, the datasheet, three of the four
planted faults, and the comparator's common-mode loop.

| row | limit | result (worst) | where | status |
|---|---|---|---|---|
| compression, knee +0 to +30 dB, 8 mismatch seeds | at most 2 dB | 5.88 dB (0.89-5.88) | tt, seeds 1-8 | **unmet, pending** |
| compression without mismatch (same bench) | at most 2 dB | 1.53 dB (0.71-1.53) | ff_hot | printed by the run, no row |
| attack, 25 dB step up | at most 5 us | 2.09 us (1.12-2.09) | ss_cold | met |
| release, 25 dB step down | at most 40 us | 36.5 us (25.8-36.5) | ss_cold | met |
| gain-cell bandwidth, 0 and -30 dB | at least 10 MHz | 19.6 MHz at 0 dB; above 1 GHz at -30 dB | ss_hot | met on the schematic; extracted view pending |
| supply at unity gain | at most 190 uA | 43.7 uA | tt | met |
| power-down | at most 1 uA | 0.24 uA | ff_hot | met |
| wake-up, input knee +10 dB, sequencer co-simulated | at most 10 us | 6.54 us (5.79-6.54) | ff_hot | met |
| dynamic range, estimate from .noise (stretch) | at least 35 dB | 48.0 dB | ff_hot | met (printed) |
| THD at the knee (stretch) | at most -30 dBc | -28.9 dBc (-31.3 to -28.9) | ff_hot | missed (printed, gates nothing) |
| function, loop from start, knee +15 dB | at most 2 dB | 0.73 dB at tt; 1.54 dB worst | ff_hot | met |
| cell CM loop phase margin (step-overshoot estimate) | at least 45 deg | 63.9 deg | ff_hot | met |
| comparator CM loop phase margin | at least 45 deg | none: the comparator has no CM loop | | **pending** |
| follower phase margin (step-overshoot estimate) | at least 45 deg | 61.1 deg | ff_hot | met |
| start-up after 1 and 100 us supply ramps | at most 2 us | 0.40 us | ss_cold, 1 us ramp | met |
| model attack agreement | at most 15 % | no model yet | | **pending** |
| sequencer bench failures / reset unknowns | 0 / 0 | 0 / 0 | Verilator, Icarus | met |
| sequencer flow: setup / hold slack, routing violations | >= 0 / >= 0 / 0 | 197.3 ns / 0.121 ns / 0 | ORFS sky130hd, slow and fast, 5 % derate | met |
| attack after a quiet period (project row) | at most 5 us | 2.53 us | ss_cold | met |
| gain at the unity floor, knee -10 dB (project row) | at most 0.5 dB | -0.23 dB (-1.05 to -0.23) | ff_hot | met |
| output headroom min(OUTP, OUTN - S2) (project row) | at least 0.15 V | 0.77 V | ss_cold | met |
| knee threshold shift, unity to -30 dB (project row) | at most 1 dB | 0.19 dB | ss_hot | met |
| comparator current gain (project row) | at least 20 | 469 | ss_cold | met |

Figures from `signoff run signoff/trokel.toml` on a clean clone of this
revision (`bash .ci/run`), schematic view, corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ff_hot (1.98 V, 85 C), ss_hot (1.62 V, 85 C). Phase margins
are estimates from the overshoot of closed-loop steps (`benches/stability.sp`),
and noise is an estimate from `.noise`. The verdict is SIGNOFF OPEN: every
failure is on the pending list. The envelope of the attack step at tt
(`make agc`):

![attack step at tt](doc/agc_attack.png)

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of
this repository): it runs the benches at every corner and sample, holds each
figure to the locked limits in `signoff/trokel.limits.toml` (a copy of the
specification's), and plants the faults. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

## Use

    make agc     # the whole loop at typical on a 25 dB step up; writes doc/agc_attack.png
    make test    # what CI runs: measure tests, then signoff run on each configuration

`make test` builds the sequencer's co-simulation library (`make cosim`, Verilator
through `ngspice vlnggen`) first. `.ci/run` installs what the project uses
(apt: python3-venv, make; pip: numpy, scipy, pytest, matplotlib) and calls
`make test`. ngspice lowers the case of paths in a netlist, so the decks name
the co-simulation library by its bare name and the Makefile puts `build/rtl`
on `LD_LIBRARY_PATH`.

One bench at one corner while designing (the wake-up bench needs the
co-simulation library on the loader's path):

    signoff sim signoff/trokel.toml attack --corner ss_hot
    make cosim && LD_LIBRARY_PATH=$PWD/build/rtl signoff sim signoff/trokel.toml wakeup --corner tt
