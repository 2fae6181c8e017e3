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
ff_hot, ss_hot unless the row names fewer. Rows not met stand in
`signoff/pending`.

RESULTS_TABLE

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
