# Trokel datasheet

Trokel is a baseband automatic gain control macro on SKY130 for the
current-mode receive chain of a duty-cycled low-power radio. It sits between
the mixer's differential output current and the channel filter's input, and
holds the filter's input current within 2 dB of a 1 uA-peak knee while the
mixer's output spans 30 dB (1 to 31.6 uA peak). Out of power-down, a
sequencer stages its bias and a boosted release window, so that the gain is
settled inside a packet preamble. It is an output-controlled AGC with
infinite compression in the current domain after Serdijn, van der Woerd,
Davidse and van Roermund, "A Low-Voltage Low-Power Fully-Integratable
Automatic Gain Control for Hearing Instruments" (IEEE JSSC, 1994), sections
II to IV, in weak-inversion CMOS, with no trim.

## Blocks

| block | file | what it does |
|---|---|---|
| gain cell | `spice/trokel_gaincell.sp`, drawn by `layout/trokel_gaincell.tcl` | symmetrical current mirror whose gain in dB is linear in its source voltage S2; common-mode loop on the output side holds I_O = 2.5-2.9 uA a side; class A; capped at unity by the follower's floor |
| follower | `spice/trokel_follower.sp`, drawn by `layout/trokel_follower.tcl` | flipped voltage follower VINT to S2; floor flag at unity gain |
| comparator | `spice/trokel_comparator.sp` | symmetrical mirror with a common-mode loop of gain two; compares both half-cycles of the replica's current with the knee; attack current proportional to the excess; DC reference balancing the half-cycles |
| integrator | `spice/trokel_integrator.sp` | C_INT 20 pF MIM, release I_rel, boosted release I_boost, release stop and hold at the floor, preset |
| bias | `spice/trokel_bias.sp` | mirrors from the three reference pins, preset reference, power-down |
| sequencer | `rtl/trokel_seq.sv` | wake-up order: bias and preset 4 cycles, loop and boost 24 cycles, run; two-flop WAKE synchroniser |
| model | `model/trokel_agc.sv`, fitted by `model/fit.py` | real-number SystemVerilog of the loop, for system simulation |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | analog supply and ground |
| INP, INN | in | DC common mode ~0.6 V from the mixer | differential input current, 1-31.6 uA peak; i = (i_P - i_N)/2 |
| OUTP, OUTN | out | into the filter's diode inputs near VDD - 0.6 V | differential output current I_O +- i; the knee is i = 1 uA peak |
| IBC | in | current sourced into the pin | 4 uA constant: the gain cell's I_O and common-mode reference |
| IBT | in | current sourced into the pin | 1 uA PTAT at 27 C: attack, release, boost, follower, preset reference |
| IKNEE | in | current sourced into the pin | 1 uA constant: the knee |
| EN_BIAS, EN_LOOP, PRESET, BOOST | in | 1.8 V logic, from `trokel_seq` | stage enables (table below) |
| CLK, RST_N, WAKE | in (sequencer) | 1.8 V logic | 4 MHz clock, asynchronous reset (low), wake request |

| state | EN_BIAS | EN_LOOP | PRESET | BOOST | length |
|---|---|---|---|---|---|
| power-down | 0 | 0 | 0 | 0 | while WAKE is low |
| bias | 1 | 0 | 1 | 0 | 4 cycles (1 us) |
| boost | 1 | 1 | 0 | 1 | 24 cycles (6 us) |
| run | 1 | 1 | 0 | 0 | while WAKE is high |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | SKY130 tt, ss, ff; resistors and capacitors low and high with the corners (below) |
| input | 500 kHz tone for the rows; the loop works from 0.1 to 2 MHz (model records) |
| clock | 4 MHz |

Sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives
high), ff_hot (ff, 1.98 V, 85 C, passives low), ss_hot (ss, 1.62 V, 85 C,
passives high). Rows marked with mismatch draw 8 fixed seeds at each corner
(32 draws); every draw must hold.

## Results

RESULTS_SUMMARY

Every row at every corner, as the sign-off runs printed it:

<!-- results: begin -->
<!-- results: end -->

## Curves

Each curve names its view and the run that made it; the generator is
`doc/plot_datasheet.py` (`python3 doc/plot_datasheet.py --run
build/signoff/trokel --records build/model_records`, after a whole run and
`make model-records`), and the layout picture `doc/plot_layout.py`.

Compression, the settled peak against the input level (model, tt fit; the
transistors' figures with mismatch are in the results above):

![compression](ds_compression.png)

Attack and release envelopes on the 25 dB steps (transistors, extracted core):

![attack and release](ds_envelopes.png)

Wake-up from power-down, knee +10 dB (transistors with the sequencer
co-simulated):

![wake-up](ds_wakeup.png)

Gain against VINT at the four corners (the model fit's block run of the
extracted gain cell and follower):

![gain law](ds_gain_law.png)

THD and settled peak against the tone frequency (model, tt fit):

![THD against frequency](ds_thd.png)

The drawn core, gain cell (left) and follower (right):

![layout](layout.png)

## Timing currents

The reference's section IV sizes the timing currents from the attack and
release times, with the thermal voltage V_T as the gain law's slope:

    I_att  = 5.2 V_T C / t_att + I_rel          (2)
    I_rel  = 2.6 V_T C / t_rel                  (3)
    I_att' = 3/2 I_att                          (4)

Here the slope is V_S, seen through the follower (VINT per neper of gain),
which `model/fit.py` measures at each corner. At tt it is 51.6 mV at the
unity-gain floor and grows to 127-172 mV a segment at -30 to -35 dB (the
input units leave weak inversion); over the 25 dB steps (gain -30 to -5 dB,
VINT 0.810 to 0.614 V at tt) its mean is 68 mV. With C = 20.5 pF (fit, tt),
t_att = 5 us and t_rel = 40 us:

| current | equation, V_S = 68 mV | equation, V_S = 51.6 mV | sized (tt fit) | why |
|---|---|---|---|---|
| I_rel | 90 nA | 69 nA | 141 nA (IR/7) | the release row at ss_cold with 32 draws (31 us of 40), C_INT +11.5 % at high passives, and 23 dB to within 2 dB of final |
| I_att | 1.59 uA | 1.21 uA | 2.94 uA saturated, proportional below (a_c 24-32) | both half-cycles fire; the attack row at ss_cold (4.6 us of 5 with mismatch) |
| I_att' (4) | 2.38 uA | 1.82 uA | see I_att | the reference's duty correction; here the attack is proportional to the excess |
| I_boost | | | 0.99 uA (7 x I_rel), 6 us | the preset's spread at ss_hot over the draws |

The release droop a half-cycle, I_rel T/2 / C = 6.9 mV of VINT, is about
1.2 dB of gain near the knee (small V_S) and 0.5 dB at -30 dB; it sets the
distortion and most of the compression error near the knee (doc/failures.md,
"Compression at nominal tt").

## Supply and power-down

SUPPLY

## Mismatch

MISMATCH

## Not met

NOTMET
