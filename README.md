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
      │ trokel_follower  │◄── VINT ──┬───────────│ sym. mirror, CM loop gain 2;  │
      │ flipped follower │           │           │ |i| > knee on both half-cycles│
      └───────┬──────────┘   ┌───────┴───────────┴──────────────┬────────────────┘
              │ FLOOR        │ trokel_integrator: C_INT 20 pF   │ FIRE
              └─────────────►│ MIM, slow release while FIRE, fast otherwise,
                             │ boost, stop and hold at the floor, preset
                             └───────────────────────────────────────────────────
  IBC, IBT, IKNEE ──► trokel_bias (mirrors, PREF, power-down) ──► every block
  CLK, RST_N, WAKE ──► trokel_seq (rtl/, SystemVerilog) ──► EN_BIAS, EN_LOOP, PRESET, BOOST
```

Blocks: `spice/trokel_gaincell.sp`, `spice/trokel_comparator.sp`,
`spice/trokel_integrator.sp`, `spice/trokel_follower.sp`,
`spice/trokel_bias.sp`, top `spice/trokel_agc.sp`; sequencer
`rtl/trokel_seq.sv`. The gain cell's input is held at a low impedance by a
common-gate loop and its output, replica and sense drains are cascoded, so
the mixer's 100 kOhm takes almost none of the signal at the unity-gain floor
and the quad's drain voltages match. The comparator compares both half-cycles of the
replica's current through a symmetrical mirror with a common-mode loop of
gain two, clamped knee comparisons, an attack current proportional to the
excess over the knee with no dead zone, and a DC reference that balances the
two half-cycles, acquired from the sign of their difference during the boost
window. Its fire flag selects the integrator's slow release while
the loop fires at the knee, and a fast one otherwise. How each block works is
in the datasheet. Benches are plain ngspice decks in `benches/`; their
envelopes, times and THD come from `measure/` (Python, numpy and scipy).
Design review: `doc/design_review.rst`; design failures met on the way:
`doc/failures.md`. The datasheet is **[doc/datasheet.md](doc/datasheet.md)**.

The core is drawn: the gain cell (its quad as one common-centroid array with
dummies, the input loop's common-gate devices, the cascodes and the input
shunts in an array below it, the common-mode loop, its MIM and the VB
resistor beside them) and the follower, each by
one Magic Tcl script (`layout/trokel_gaincell.tcl`,
`layout/trokel_follower.tcl`) that places the kit's device generators with the
sizes read from `spice/` (`make layout`, GDS into `build/gds/`). Each has its
own analog configuration (`signoff/trokel_gaincell.toml`,
`signoff/trokel_follower.toml`: DRC, LVS, extraction, one row on the block
alone, and for the gain cell a planted layout fault), and the macro's rows run
on their extracted netlists (capacitance only) with the schematics of the other
blocks.

The real-number model `model/trokel_agc.sv` (SystemVerilog, the loop's
equations) takes every parameter from block runs that `model/fit.py` makes at
each corner (benches `model` and `model_rel`), and is compared with the
transistors' attack time (row model_attack); the model bench also prints the
loop's release droop and kick slope a half-cycle at each corner. `make
model-records` runs the long records on it
(`doc/model_records.md`). The sequencer's bench drives the model in the loop
(`rtl/tb_seq_model.sv`).

## Results

Every figure below is from the whole run of `.ci/run` on a clean clone of
revision 80c4694 (`signoff run signoff/trokel.toml`, configuration `trokel`,
kind models): the gain cell and the follower as their **extracted** netlists
(Magic, capacitance only, from `make layout`), the comparator, integrator,
bias block and the sequencer's buffers as schematics; signoff prints "met on
the schematic" for such a mixed run, and its notes name the blocks simulated
from SPICE. "Worst" is over the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ff_hot (1.98 V, 85 C) and ss_hot (1.62 V, 85 C), and over 8 mismatch
seeds at each corner where the row has samples (32 draws), unless the row
names fewer corners or more draws. In that run every row passed and every
planted fault was caught: the three configurations are SIGNOFF PASS. The
rows on the drawn cells alone come from their own configurations
(`signoff/trokel_gaincell.toml`, `signoff/trokel_follower.toml`) in the same
run. Every row at every corner is in the datasheet's results table.

| row | limit | result (worst) | where | status |
|---|---|---|---|---|
| compression, knee +0 to +30 dB, 32 draws | at most 2 dB | 0.99 dB (0.17-0.99) | ff_hot, sample 6 | met |
| compression, mean + 3 sigma of 16 draws a corner (project row) | at most 2 dB | 1.79 dB (1.04-1.79) | ss_cold | met |
| attack, 25 dB step up, 32 draws | at most 5 us | 3.48 us (2.68-3.48) | ss_cold, sample 8 | met |
| release, 25 dB step down, 32 draws | at most 40 us | 19.4 us (12.5-19.4) | ss_cold, sample 1 | met |
| gain-cell bandwidth, 0 and -30 dB, extracted | at least 10 MHz | 12.9 MHz at 0 dB; 54 MHz at -30 dB | ff_hot; ss_hot | met |
| supply at unity gain | at most 190 uA | 62.1 uA | tt | met |
| power-down | at most 1 uA | 0.34 uA | ff_hot | met |
| wake-up, knee +10 dB, sequencer co-simulated, 32 draws, each polarity against its own final value | at most 10 us | 8.80 us (7.84-8.80) | ss_hot, sample 2 | met |
| wake-up, mean + 3 sigma of 16 draws at ss_cold and ss_hot, WAKE 0 and 148 ns after a tone zero crossing (project row) | at most 10 us | 9.19 us (8.90-9.19) | ss_hot, 0 ns | met |
| wake-up, late distance from final, 10 us after WAKE and later, mean + 3 sigma of 16 draws, WAKE 0 and 148 ns after a tone zero crossing (project row) | at most 2 dB | 1.78 dB (1.14-1.78) | ss_cold, 0 ns | met |
| dynamic range, estimate from .noise (stretch) | at least 35 dB | 50.6 dB | ss_hot | met (printed) |
| THD at the knee (stretch) | at most -30 dBc | -38.1 dBc (-40.8 to -38.1) | ff_hot | met (printed) |
| function, loop from start, knee +15 dB | at most 2 dB | 0.27 dB (0.07-0.27) | ff_hot | met |
| cell CM loop phase margin (loop gain, Tian probe) | at least 45 deg | 47.7 deg | ff_hot | met |
| input loop phase margin, differential (project row) | at least 45 deg | 56.6 deg | ss_hot | met |
| comparator CM loop phase margin (loop gain about 2, Tian probe) | at least 45 deg | 61.9 deg | ss_cold | met |
| follower phase margin in the macro (loop gain, Tian probe) | at least 45 deg | 72.5 deg | ff_hot | met |
| start-up after 1 and 100 us supply ramps, both CM loops | at most 2 us | 1.66 us | ss_cold, 1 us ramp | met |
| model attack against the transistors' | at most 15 % | 3.2 % (0.13-3.2) | ss_hot | met |
| sequencer bench failures (model in the loop) / reset unknowns | 0 / 0 | 0 / 0 | Verilator, Icarus | met |
| sequencer flow: setup / hold slack, routing violations | >= 0 / >= 0 / 0 | 197.3 ns / 0.119 ns / 0 | ORFS sky130hd, slow and fast, 5 % derate | met |
| model release (project row) | at most 40 us | 16.8 us (14.1-16.8) | ss_cold | met |
| settled peaks' spread, one polarity (project row), 32 draws | at most 1 dB | 0.06 dB (0.0001-0.06) | ss_cold, sample 5 | met |
| compression with 1 uA of common-mode input DC either way (project row) | at most 2 dB | 0.31 dB | ff_hot | met |
| attack after a quiet period (project row) | at most 5 us | 4.07 us | ss_cold | met |
| attack after 2 ms at the floor with no tone (project row) | at most 5 us | 2.89 us | ff_hot | met |
| net leakage on VINT at the floor (project row) | -3 to 3 nA | +1.27 nA | ff_hot | met |
| gain at the unity floor, knee -10 dB, 32 draws (project row) | -1.5 to +0.5 dB | +0.06 dB (-0.23 to +0.06) | ss_cold, sample 4 | met |
| final envelope after the release step (project row) | -2 to 2 dB | -0.22 dB | ff_hot | met |
| output headroom min(OUTP, OUTN - S2) (project row) | at least 0.15 V | 0.78 V | ss_cold | met |
| knee threshold shift, unity to -30 dB (project row) | at most 1 dB | 0.0008 dB (0.0002-0.0008) | ff_hot | met |
| gain cell alone: bandwidth, extracted (own configuration) | at least 10 MHz | 12.9 MHz at 0 dB (12.9-18.5); 54 MHz at -30 dB | ff_hot | met; DRC, LVS clean; layout fault caught |
| follower alone: phase margin, extracted (own configuration) | at least 45 deg | 77.7 deg (77.7-78.1) | ss_cold | met; DRC, LVS clean |

Phase margins come from the loop gain (a Tian probe
in .ac, `benches/stability.sp`), at the unity-gain floor, S2 = 30 mV and
-30 dB; the closed-loop step overshoot is printed beside them as a
cross-check. Noise is an estimate from `.noise`. The crossings outside the
four corners (`make crossings`) are in `doc/crossings.md`; the mismatch
budget is in `doc/mismatch.md` and the design failures met on the way in
`doc/failures.md`. The whole run of 80c4694 took 56 minutes on 8 cores
with an empty HOME, over the 30 minutes that CI aims at: most of it the 96
wake-up runs (60 us records with the sequencer co-simulated), the compress
runs (68, 130 us records) and the model fits.
The envelope of the attack step
at tt (`make agc`):

![attack step at tt](doc/agc_attack.png)

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of
this repository): it runs the benches at every corner and sample, holds each
figure to the locked limits in `signoff/trokel.limits.toml` (a copy of the
specification's), and plants the faults. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. Configurations: `signoff/trokel.toml`
(the macro, kind models), `signoff/trokel_gaincell.toml` and
`signoff/trokel_follower.toml` (the drawn cells, kind analog). In the
whole run of 80c4694 all three are SIGNOFF PASS.

Planted faults (patches in `tests/faults/`, each caught in the whole run of 80c4694):
`release_reference_open` (the copy that feeds the release reference diode
drawn to a dead net, so no release flows: row release_final, -31.6 to -25.4
dB), `release_fast_stop_inverted` (the fast release units' stop switch on
FLOOR in place of FLOORB, so only the slow rate is left: the fit measures it
and row model_release fails, 44.2-59.2 us at the four corners),
`gaincell_replica_side` (a replica unit drawn on the wrong side: LVS) and
`seq_boost_short` (the boost window a cycle short: the sequencer bench, 52 failed checks).

## Use

    make agc     # the whole loop at typical on a 25 dB step up; writes doc/agc_attack.png
    make layout  # the drawn gain cell and follower (Magic), GDS into build/gds/
    make test    # what CI runs: measure tests, then signoff run on each configuration
    make model-records  # outside CI: the model's long records (doc/model_records.md)
    make crossings  # outside CI: each block's shortest bench at the four corner crossings (doc/crossings.md)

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
