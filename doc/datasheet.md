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
| gain cell | `spice/trokel_gaincell.sp`, drawn by `layout/trokel_gaincell.tcl` | symmetrical current mirror whose gain in dB is linear in its source voltage S2; regulated low-impedance input and cascoded drains; common-mode loop on the output side holds I_O = 2.5 uA a side; class A; capped at unity by the follower's floor |
| follower | `spice/trokel_follower.sp`, drawn by `layout/trokel_follower.tcl` | flipped voltage follower VINT to S2; floor flag at unity gain |
| comparator | `spice/trokel_comparator.sp` | symmetrical mirror with a common-mode loop of gain two; compares both half-cycles of the replica's current with the knee; attack current proportional to the excess with no dead zone; fire flag; DC reference balancing the half-cycles, acquired during the boost window |
| integrator | `spice/trokel_integrator.sp` | C_INT 20 pF MIM, two-rate release (slow while the loop fires), boosted release, release stop and hold at the floor, preset |
| bias | `spice/trokel_bias.sp` | mirrors from the three reference pins, preset reference, power-down |
| sequencer | `rtl/trokel_seq.sv` | wake-up order: bias and preset 4 cycles, loop and boost 24 cycles, run; two-flop WAKE synchroniser |
| model | `model/trokel_agc.sv`, fitted by `model/fit.py` | real-number SystemVerilog of the loop, for system simulation |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | analog supply and ground |
| INP, INN | in | the mixer's DC current zero, or a common-mode DC within 1 uA (the same into both inputs); a DC difference between INP and INN passes to the output at unity gain and is not allowed; the input loop holds the pins at 0.20-0.27 V | differential input current, 1-31.6 uA peak; i = (i_P - i_N)/2 |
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

## How it works

The gain cell's replica output is compared with the knee on both
half-cycles. Above the knee the comparator charges C_INT with an attack
current, a release current discharges it, and the follower turns VINT into
the gain cell's control voltage S2. This is the loop of the reference's
sections II and IV (Figs. 2 and 7). The gain cell, integrator and bias block
run from EN_BIAS. The follower and comparator run from EN_LOOP, so S2 stays
at VDD (gain zero) while the cell's class-A bias starts, and the gain comes
up from zero at wake-up.

### Gain cell

Each side is a weak-inversion mirror (the reference's section III-A, Figs. 3
and 4). The input device M1 has its source at VSS (S1), while the output,
replica and sense devices M2, M2' and M3 have their sources at S2, and all
four share the gate node X (XA, XB). With the body at VSS the gain is

    G = I(M2)/I(M1) = exp(-(V(S2) - V(S1))/U_T),  S1 = VSS,  S2 >= VSS

so the gain in dB is linear in VC = S2 - S1. Gates draw no current, so the
reference's base-current correction is not needed. M1, M2, M2' and M3 are
built from one 30/0.75 unit, so G = 1 at S2 = S1 is set by unit matching
rather than by a length-dependent threshold difference.

The input is regulated. A diode-connected M1, as in the reference, would
present its 1/gm (about 10 kOhm at unity gain) against the mixer's own
100 kOhm and lose 0.8 dB of the signal at ss_cold. Here M1's drain is the
input node, and the common-gate device MC passes M1's current from X into
INP. A rise of INP lowers MC's current, X rises and M1 sinks more, so the
loop holds INP with 51-57 dB of gain at low frequency and the mixer's
resistor takes almost none of the signal: the gain at the floor is -0.13 to
-0.15 dB at the four corners (the model fit's gain law, extracted cell). The
loop crosses over at 8-12 MHz at unity and 270-375 MHz at -30 dB with 57-66
deg of margin (row input_loop_stability, extracted cell; the stability bench
breaks it at the pin pairs XA/XAC and XB/XBC, which are one net each in the
macro).

MC's gate VB comes from a replica of X: the diode M1R, one quad unit fed by
two M6 units, has M1's current density at every gain, and 1 uA of IB through
the 250 kOhm poly resistor RS raises VB 0.25 V above it. INP then sits at
0.20-0.27 V from unity to -30 dB, enough to keep M1 saturated. Cascodes on
the same VB (MO on the output pair, MR on the replica, MS on the sense pair),
at MC's density, hold the drains of M2, M2' and M3 at INP's level. The four
devices of a side then see the same drain voltage, so G = 1 at S2 = VSS holds
without drain-induced barrier lowering, and the output current does not
depend on the voltage of the filter's input.

The common-mode loop senses the output side. M3a and M3b copy the output
pair's current at half scale into CMS, where it is compared with IREF = IB =
2.5 uA. The error drives M4, the pfet mirror M5 and the input bias sources
M6a and M6b into X, so the output pair is held at I_O a side at every gain
and the input pair carries I_O/G. The replica pair M2' hands I_O/2 +- i/2 to
the comparator at a common mode that does not move with gain.
`benches/gaincell_dc.sp` (cell alone, filter fixture, S2 for 0 and -30 dB at
100 kHz) gives I_O = 2.50 uA at both gains and every corner. At -30 dB the
input units run in moderate inversion, where the small-signal gain exceeds
the current ratio, so the input pair carries 129 uA a side for a
small-signal gain of -30 dB at tt (121-137 uA over the corners), four times
the 31.6 uA input peak there.

The gain is capped at one because the follower cannot pull S2 below VSS.
The input shunts MDa and MDb play the part of the reference's Qda and Qdb.
They are nfets from VDD with their gates on XR, 0.25 V below VB, so in
normal operation they carry at most 0.4 % of M1's current (ff_hot). An
overload that pulls more than the class-A bias out of an input turns them
on before the input or X falls below VSS, so no junction conducts into the
substrate (the model fit's 24 uA overload step at ss_hot: -0.10 V, against
-0.50 V without them). The common-mode loop's
dominant pole is at CMS (3.2 pF MIM), and M5 is a 1:2 diode because a 1:4
one put its pole under the loop's crossing. Its margin is the row
cell_cm_stability.

### Follower

The follower (the reference's section III-C, Fig. 6) is a flipped voltage
follower. MF1 (gate VINT, source S2) runs at the fixed current I_V = 2 uA,
and the shunt device MF2, driven from MF1's drain Y, sinks what S2 must
carry: the cell's output, replica and sense devices, 10 uA at every gain
since the cell is class A. So S2 = VINT - VGS(MF1), VINT sees a gate only,
and MF1's body at VSS gives dS2/dVINT = 1/n. Seen from VINT the gain law is
G = exp(-(VINT - VINT0)/V_S) with V_S = n U_T, which `model/fit.py` measures
at each corner.

As VINT falls below VINT0, MF1 starves, Y rises towards VDD and MF2 goes
into deep triode, so S2 cannot go below VSS and G cannot exceed one. A
current comparison on Y (a 2 uA pull-up against the long nfet MFLN) flags
FLOOR = 1 at Y of about VT + 0.5 V, which stops the release and holds VINT
in the integrator. VINT then dithers where the flag trips, so MF2 (160/0.5)
sees that gate voltage while it sinks 12 uA (the cell's 10 uA and I_V), and S2 rests 0.28-0.33
mV above VSS at the four corners (compress runs, floor segment, no
mismatch), about 0.1 dB of gain. I_V is 2 uA rather than 1 uA because gm(MF1)
sets the pole at S2, which carries the cell's source capacitance of about
0.3 pF.

### Bias

The host's three references enter as currents sourced into IBC, IBT and
IKNEE. Each pin passes a series switch that opens in power-down, so the
host's source carries only leakage. Every output pin sinks its current out
of a diode in the block that it biases.

| pin | reference | output | use |
|---|---|---|---|
| IB | IBC, 4 uA constant | 2.5 uA | gain cell I_O and common-mode reference |
| IA | IBT, 1 uA PTAT | 3 uA | attack, with EN_LOOP only |
| IR | IBT | 1 uA | release and boosted release, from the bias stage on |
| IV | IBT | 2 uA | follower |
| PREF | IBT | 4 uA into the preset replica while PRESET | preset reference |
| IK | IKNEE, 1 uA constant | 0.5 uA (knee/2) | comparator |

Every ratio is made of repeated instances of one unit device, because the
kit draws one threshold for each instance and a copy made with m= shares its
draw. The units run in strong inversion on long channels (unit T, nfet 1.2/7
at 1 uA, gm/Id 8.4 /V, 1.1 % a unit; unit C, 2/8 at 0.5 uA, 1.2 %; unit K,
3/12 at 0.5 uA, 0.8 %), where area buys matching at the least gate
capacitance per unit of current. PTAT currents over a PTAT V_S keep the
attack and release times flat over temperature.

The preset reference is a replica of the follower's device MR1 (two units
of MF1 at twice I_V, the same density), with its source on VP, the drop of
a PTAT 4 uA across a kit poly resistor, held low-impedance by a flipped
follower. Its gate is VINT itself and its drain PREF, which the preset
switch joins to VINT, so the preset settles where MR1 carries the 4 uA:
VINT is the level at which the follower puts S2 at VP, chosen for about
-30 dB, and the preset tracks the follower over the corners. While VINT is
above that level MR1 pulls PREF down towards VP, so the switch, whose
nfet has little overdrive at VINT near 0.9 V at ss, 1.62 V, -40 C, is
driven fully on and the switch's drop is inside the loop.

### Comparator

The comparator is the reference's second symmetrical mirror (section III-B,
Fig. 5) with a common-mode loop of gain two. The replica sinks I_A = I_O/2 +
i/2 and I_B = I_O/2 - i/2 out of the input diodes PDA (RP) and PDB (RN). The
sense copies P3A and P3B feed NS, whose copy is compared at CMX with the
reference 2 I_R (PCM), and the excess is sunk once more out of both inputs by
N6A and N6B, so the inputs never cut off, even at the clip. The input diodes
are level-shifted by the followers MSA and MSB, so RP and RN sit near the
output pair's drains and the replica sees the output's drain voltage. The
loop's margin is the row comparator_cm_stability, measured at the pin pairs
CMX/CMR and GAS/GA, which are one net each in the macro.

PCA copies I_A into the difference node Z, and PCB with the diode NDB and NCB
takes I_B out of it, so Z carries the signal i plus the DC offsets of the
replica and of these mirrors. A class-AB pair holds Z near 0.37 VDD: MZP
passes the positive half-cycle into DP, MZN draws the negative one out of
DN. DP is sunk by the knee current K and DN is sourced by K. Above the knee
DP rises until the clamp NCL takes the excess, and DN falls until PCL
supplies it (the reference's Qda and Qdb). Below the knee the keepers MKP and
MKN hold DP and DN about 0.2 V short of their clamps.

The attack is proportional to the excess over the knee, with no voltage dead
zone. Both clamps' excess currents are copied into the attack diode PXD (2.6
times the positive one and 2.5 times the negative one). A bleed I_B of about
26 nA at tt (six 0.42/16 nfets in series off the knee diode) keeps PXD
conducting, so a peak above the knee gets attack current at once. PXO copies
PXD 1:1 into AT, and a twin stack about 14 % wider takes I_B and the clamps'
idle share back out of AT, so no attack current flows at rest (-3.3 to
+1.9 nA over the corners, comparator bench `rest_na`). The 1:1 pfet units are
equal 2/2 devices, because the pfet threshold depends on width. A second,
steep path adds 7.2 and 7 times the excesses above a threshold of about 0.6
I_att, subtracted in its own diode T2, and PLIM caps the sum at I_att. Near
the knee T2 rests at VDD, so the first path alone sets the kick, while a
large step still gets the whole attack current.

At equilibrium one half-cycle's attack charge equals the slow release's
charge, I_slow T/2 (about 71 fC at tt), at every gain. With a proportional
gain A, a peak a fraction e above the threshold gives Q = (4 sqrt(2)/3) A
I_pk e^1.5 / omega, so the kick slope (dB of gain per dB of peak) is
k' = 1.5 d/x, with d the droop a half-cycle and x the settled overshoot, both
in dB. The half-cycle map P' = P + d - k(P) gives equal peaks only while k' is
between 0 and 2. The model bench prints d and k' at each corner from its
fitted parameters (datasheet results), and the compress bench prints the
spread of each polarity's settled peaks (row peak_spread).

K is 0.89 uA at tt. The settled peak sits about 15 % above K, because the
replica carries 0.9 of the output's signal and the clamp starts softly, so
K is set for a settled peak on the knee. The static thresholds at 10 % of the
saturated attack are 1.021 and 0.981 uA at tt (comparator bench).

A DC reference balances the two half-cycles. VD integrates a fifth of the
positive excess against a fifth of the negative one, each capped at I_PC of
about 10 nA, and the lvt transconductor PTA/PTB injects a correction into Z.
The loop settles where both half-cycles deliver the same attack charge, so
the replica's and the mirrors' DC offsets give way and the output's own
offset counts once. C_D is shorted in power-down, so the correction starts
from zero at wake-up. While BOOST, an acquisition pair (QA, QB, lvt 2/2 on a
tail of about 18 nA off IA) compares Z with ZR, where Z sits when no current
flows into it, and moves VD by that tail either way: the correction follows
the sign of Z's current. Its pull is the imbalance of Z's duty, which
shrinks as the tone at Z grows, so it sets VD early in the window, at low
gain, and the offsets that grow with the gain are left to the pumps. The
pumps move VD only by a firing excess; C_D is 0.17 pF, so that they trim
that residual within a few us of the window's end (with 0.65 pF, one
polarity sat up to 2.2 dB low 10-12 us after WAKE; `doc/failures.md`).

Node FC takes a 1:1 copy of the PXD current, loses 2 I_B through a sink and
has 100 fF on it, and two inverters make FIRE. At rest FC is low. A firing
loop brings about I_slow on average, more than the net sink, so FIRE goes
high, and after the last attack FC falls at I_B, so FIRE drops 6-7 us
later (the model fit's block run).

### Integrator

C_INT is five cap_mim_m3_1 units of 45 x 45 um (20.3 pF) on VINT. The
attack current comes from the comparator, and this block sinks the release.

| condition | sink | purpose |
|---|---|---|
| FIRE = 1 | I_slow = IR/14, 71 nA (two units R in series) | the loop fires at the knee: half the former droop |
| FIRE = 0 | I_fast = I_slow + 2 units R, 357 nA | the output is below the knee: a 25 dB release in 15-18 us |
| BOOST = 1 | slow plus 7 units R, 1.07 uA | the wake-up window |
| FLOOR = 1 | none; a hold of 22-29 nA sources into VINT | VINT rests on the unity-gain floor |

The droop near unity falls from 1.15 to about 0.58 dB a half-cycle. The
release units R are 0.5/20 in strong inversion (a 0.42/20 unit fails the
kit model at ss), and the timing ratios stay within 3 % (1 sigma) from the
IBT pin to the sinks (`doc/mismatch.md`). PRESET connects VINT to PREF (the
-30 dB reference of the bias block) through a transmission gate, and EN = 0
pulls VINT to VDD through a pfet that carries no current once VINT is there.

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

From the whole run of `.ci/run` on a clean clone of revision 80c4694
(`signoff run signoff/trokel.toml`; the gain cell and follower extracted,
the other blocks as schematics; 8 seeds at each corner where the row has
mismatch, 16 for compression_3sigma, wakeup_3sigma and wakeup_late). Every
row passed and every planted fault was caught: SIGNOFF PASS, as for the
drawn cells' own configurations in the same run.

| row | limit | result | view |
|---|---|---|---|
| compression, knee to +30 dB, 32 draws | within 2 dB | 0.17-0.99 dB (worst ff_hot, sample 6) | transistors, extracted core |
| compression, mean + 3 sigma of 16 draws a corner (project row) | at most 2 dB | 1.04-1.79 dB (worst ss_cold) | transistors, extracted core |
| attack, 25 dB step up, 32 draws | at most 5 us | 2.68-3.48 us | transistors, extracted core |
| release, 25 dB step down, 32 draws | at most 40 us | 12.5-19.4 us | transistors, extracted core |
| gain-cell bandwidth at 0 and -30 dB | at least 10 MHz | 12.9 MHz (ff_hot, unity); 54 MHz at -30 dB (ss_hot) | extracted |
| supply at unity gain | at most 190 uA | 62.1 uA (tt) | transistors |
| power-down | at most 1 uA | 0.34 uA (ff_hot) | transistors |
| wake-up, knee +10 dB, 32 draws, each polarity against its own final value | at most 10 us | 7.84-8.80 us (worst ss_hot, sample 2) | transistors with the sequencer co-simulated |
| wake-up, mean + 3 sigma of 16 draws at ss_cold and ss_hot, WAKE 0 and 148 ns after a tone zero crossing (project row) | at most 10 us | 8.90 and 8.97 us (ss_cold, 0 and 148 ns), 9.19 and 8.99 us (ss_hot) | transistors with the sequencer co-simulated |
| wake-up, largest distance of either polarity from its final value 10 us after WAKE and later, mean + 3 sigma of 16 draws, WAKE 0 and 148 ns after a tone zero crossing (project row) | at most 2 dB | 1.78 and 1.56 dB (ss_cold, 0 and 148 ns), 1.20 and 1.14 dB (ss_hot) | transistors with the sequencer co-simulated |
| dynamic range (stretch) | at least 35 dB | 50.6 dB (ss_hot) | .noise estimate |
| THD at the knee (stretch) | at most -30 dBc | -40.8 to -38.1 dBc | transistors |
| model's attack against the transistors' | at most 15 % | 0.13-3.24 % (worst ss_hot) | model |
| model's release (project row) | at most 40 us | 14.1-16.8 us (worst ss_cold) | model |
| settled peaks' spread, one polarity (project row), 32 draws | at most 1 dB | 0.0001-0.06 dB | transistors, extracted core |
| compression with 1 uA of common-mode input DC either way (project row) | within 2 dB | 0.21-0.31 dB | transistors, extracted core |
| phase margins: gain cell CM, input loop, comparator CM, follower | at least 45 deg | 47.7, 56.6, 61.9, 72.5 deg (worst corners) | transistors, extracted core |
| start-up, both CM loops | at most 2 us | 1.66 us (ss_cold) | transistors |
| knee threshold shift, unity to -30 dB (project row) | at most 1 dB | 0.0002-0.0008 dB | transistors |
| sequencer bench, reset test, flow slack | 0, 0, >= 0 | 0 failures, 0 unknowns, 197 ns / 0.12 ns | logic |

Outside CI, on revision 53849b4 (the same gain cell; the comparator
without its acquisition path), compress at ss_cold over 40 draws (`signoff
sim signoff/trokel.toml compress --corner ss_cold --samples 40`, extracted
core) read 0.13-1.71 dB, none over 2 dB, mean + 3 sigma 1.81 dB; their worst draws
sat on the knee +0 segment, where the output offset and the spread of the
regulated level add.

Half-cycle figures of the loop from the model bench's fit at each corner (no
rows): the slow release's droop is 0.52-0.67 dB a half-cycle near unity and
0.20-0.24 dB at -30 dB, and the kick slope at the settled overshoot is
0.71-0.83 near unity and 0.21-0.33 at -30 dB (dB of gain per dB of peak),
inside the 0 to 2 where the half-cycle map settles to equal peaks.

Every row at every corner, as the sign-off runs printed it:

<!-- results: begin -->
Made by `python3 doc/datasheet_table.py` from the whole run of `.ci/run` on a clean clone of revision 80c4694 (2026-12-26), folders build/signoff/trokel, trokel_gaincell and trokel_follower.

| configuration | row | corner | value | unit | draws or points | view |
|---|---|---|---|---|---|---|
| trokel | compression | tt | 0.1954 to 0.7478 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression | ss_cold | 0.2167 to 0.7851 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression | ff_hot | 0.3554 to 0.9867 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression | ss_hot | 0.1718 to 0.603 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack | tt | 2.719 to 2.797 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack | ss_cold | 2.891 to 3.483 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack | ff_hot | 2.676 to 2.794 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack | ss_hot | 2.886 to 3.354 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release | tt | 13.57 to 16.54 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release | ss_cold | 15.95 to 19.44 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release | ff_hot | 12.48 to 18.2 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release | ss_hot | 13.93 to 15.96 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | bandwidth | tt | 15.36 to 65.95 | MHz | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | bandwidth | ss_cold | 18.54 to 75.2 | MHz | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | bandwidth | ff_hot | 12.91 to 60.09 | MHz | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | bandwidth | ss_hot | 12.99 to 54.18 | MHz | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | supply | tt | 62.07 | uA | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | powerdown | ff_hot | 0.3428 | uA | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup | tt | 8.389 to 8.76 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup | ss_cold | 8.257 to 8.646 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup | ff_hot | 8.492 to 8.771 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup | ss_hot | 7.838 to 8.803 | us | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | dynamic_range | tt | 50.66 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | dynamic_range | ss_cold | 50.74 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | dynamic_range | ff_hot | 50.6 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | dynamic_range | ss_hot | 50.59 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | thd | tt | -38.66 | dBc | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | thd | ss_cold | -40.8 | dBc | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | thd | ff_hot | -38.06 | dBc | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | thd | ss_hot | -40.22 | dBc | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | function_tt | tt | 0.07133 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | function | tt | 0.07133 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | function | ss_cold | 0.0732 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | function | ff_hot | 0.2659 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | function | ss_hot | 0.218 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | cell_cm_stability | tt | 50.62 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | cell_cm_stability | ss_cold | 53.89 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | cell_cm_stability | ff_hot | 47.72 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | cell_cm_stability | ss_hot | 54.67 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | comparator_cm_stability | tt | 67.89 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | comparator_cm_stability | ss_cold | 61.86 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | comparator_cm_stability | ff_hot | 68.33 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | comparator_cm_stability | ss_hot | 79.53 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | follower_stability | tt | 74.69 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | follower_stability | ss_cold | 75.58 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | follower_stability | ff_hot | 72.52 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | follower_stability | ss_hot | 75.39 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | startup | tt | 0 to 1.22 | us | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | startup | ss_cold | 0 to 1.664 | us | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | startup | ff_hot | 0 to 1.056 | us | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | startup | ss_hot | 0 to 1.319 | us | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_attack | tt | 0.1309 | % | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_attack | ss_cold | 2.69 | % | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_attack | ff_hot | 1.77 | % | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_attack | ss_hot | 3.244 | % | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | logic_bench | tt | 0 |  | 1 | configured |
| trokel | logic_reset | tt | 0 |  | 1 | configured |
| trokel | logic_setup | tt | 197.3 | ns | 1 | configured |
| trokel | logic_hold | tt | 0.1192 | ns | 1 | configured |
| trokel | logic_route | tt | 0 |  | 1 | configured |
| trokel | attack_from_quiet | tt | 3.394 | us | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack_from_quiet | ss_cold | 4.073 | us | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack_from_quiet | ff_hot | 2.844 | us | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack_from_quiet | ss_hot | 3.946 | us | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | floor_gain | tt | -0.2144 to 0.02634 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | floor_gain | ss_cold | -0.2251 to 0.06275 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | floor_gain | ff_hot | -0.2148 to -0.009824 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | floor_gain | ss_hot | -0.2293 to -0.01995 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release_final | tt | -0.03131 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release_final | ss_cold | -0.0844 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release_final | ff_hot | -0.2249 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | release_final | ss_hot | 0.1728 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | peak_spread | tt | 0.0001513 to 0.03532 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | peak_spread | ss_cold | 0.0002195 to 0.05903 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | peak_spread | ff_hot | 0.0001215 to 0.007486 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | peak_spread | ss_hot | 0.0006678 to 0.00584 | dB | 8 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression_3sigma | tt | -0.3421 to 1.347 | dB | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression_3sigma | ss_cold | -0.6091 to 1.787 | dB | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression_3sigma | ff_hot | -0.2819 to 1.472 | dB | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression_3sigma | ss_hot | -0.124 to 1.042 | dB | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression_cm | ss_cold | 0.2066 to 0.2309 | dB | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | compression_cm | ff_hot | 0.3088 to 0.3124 | dB | 2 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | output_headroom | tt | 1.146 | V | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | output_headroom | ss_cold | 0.7827 | V | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | output_headroom | ff_hot | 1.488 | V | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | output_headroom | ss_hot | 0.9609 | V | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup_3sigma | ss_cold | 7.964 to 8.973 | us | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup_3sigma | ss_hot | 7.231 to 9.19 | us | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup_late | ss_cold | -0.7323 to 1.778 | dB | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | wakeup_late | ss_hot | -0.5898 to 1.197 | dB | mean -+ 3 sigma of 16 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | input_loop_stability | tt | 57.18 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | input_loop_stability | ss_cold | 57.13 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | input_loop_stability | ff_hot | 58.3 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | input_loop_stability | ss_hot | 56.6 | deg | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | knee_shift | tt | 0.0001709 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | knee_shift | ss_cold | 0.0004662 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | knee_shift | ff_hot | 0.000813 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | knee_shift | ss_hot | 0.0002498 | dB | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | attack_after_leakage | ff_hot | 2.892 | us | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | vint_leakage | ff_hot | 1.271 | nA | 1 | transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_release | tt | 14.45 | us | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_release | ss_cold | 16.76 | us | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_release | ff_hot | 14.06 | us | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel | model_release | ss_hot | 14.43 | us | 1 | model, fitted from block runs of: transistors: gain cell and follower extracted, other blocks schematic |
| trokel_gaincell | bandwidth | tt | 15.36 to 65.95 | MHz | 2 | layout |
| trokel_gaincell | bandwidth | ss_cold | 18.54 to 75.2 | MHz | 2 | layout |
| trokel_gaincell | bandwidth | ff_hot | 12.91 to 60.09 | MHz | 2 | layout |
| trokel_gaincell | bandwidth | ss_hot | 12.99 to 54.18 | MHz | 2 | layout |
| trokel_follower | follower_phase_margin | tt | 77.78 | deg | 1 | layout |
| trokel_follower | follower_phase_margin | ss_cold | 77.73 | deg | 1 | layout |
| trokel_follower | follower_phase_margin | ff_hot | 78.08 | deg | 1 | layout |
| trokel_follower | follower_phase_margin | ss_hot | 77.84 | deg | 1 | layout |
<!-- results: end -->

## Curves

Each curve names its view and the run that made it; the generator is
`doc/plot_datasheet.py` (`python3 doc/plot_datasheet.py --run
build/signoff/trokel --records build/model_records`, after a whole run and
`make model-records`), and the layout picture `doc/plot_layout.py`. The
transistors' curves and the gain law are from the whole run of 80c4694, the
model's from `make model-records` on the same revision.

Compression, the settled peak against the input level (model, tt fit; the
transistors' figures with mismatch are in the results above):

![compression](ds_compression.png)

Attack and release envelopes on the 25 dB steps (transistors, extracted core):

![attack and release](ds_envelopes.png)

Wake-up from power-down, knee +10 dB (transistors with the sequencer
co-simulated; each polarity's half-period peaks, which the wake-up rows judge
against their own final values 50-60 us after WAKE):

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
which `model/fit.py` measures at each corner. At tt it is 46.3 mV at the
unity-gain floor and grows towards -30 dB, where the input units leave weak
inversion; over the 25 dB steps (the fit's VINT at -5 and -30 dB) its mean
is about 59 mV. With C = 20.6 pF (fit, tt), t_att = 5 us and t_rel = 40 us:

| current | equation, V_S = 59 mV | equation, V_S = 46.3 mV | sized (tt fit) | why |
|---|---|---|---|---|
| I_rel | 80 nA | 62 nA | I_slow 68 nA while the loop fires; I_fast 350 nA otherwise | the slow rate sets the droop at the knee, the fast one the release row (21.1 us of 40 at ss_cold over the draws) |
| I_att | 1.35 uA | 1.05 uA | 2.89 uA saturated; proportional below (fitted slopes 2.1 and 2.6 near the knee, a steep path above 0.6 I_att) | the kick slope near one at the knee; the attack row (3.28 us of 5 at ss_hot over the draws) |
| I_att' (4) | 2.03 uA | 1.58 uA | see I_att | the reference's duty correction; here the attack is proportional to the excess |
| I_boost | | | 1.06 uA, 6 us | the preset's spread over the draws |

The slow release's droop a half-cycle, I_slow T/2 / C = 3.3 mV of VINT, is
about 0.62 dB of gain near the knee and 0.24 dB at -30 dB at tt; with the
proportional attack each half-cycle returns it, so the settled peaks of one
polarity agree within 0.75 dB on every draw (row peak_spread).

## Supply and power-down

| condition | current | run |
|---|---|---|
| unity gain, knee -10 dB input, tt | 62.0 uA | supply bench, tt |
| full attenuation, knee +30 dB input, tt | 427 uA | supply bench, tt (idd_full_ua) |
| power-down, ff 85 C | 0.34 uA | powerdown bench |

At full attenuation the class-A input pair carries 129 uA a side for a
small-signal gain of -30 dB (`benches/gaincell_dc.sp`, tt), the VB replica
M1R half of that, and the common-mode loop's error device M4 a fifth of the
three (M5 against M6 and M6R is 2:10 units), about 390 uA together against
9 uA at unity, which accounts for the full-attenuation figure. VDD pin plus the three reference pins in every
figure.

## Mismatch

Budget and measured spread are in `doc/mismatch.md`. In short (1 sigma,
tt): the gain cell's output offset 36 nA (budget 50 nA; 41 nA measured over
40 seeds, 50 nA at ss_cold), each polarity's knee threshold about 38 nA with
the DC reference balancing the half-cycles, timing currents I_slow 2.2 %,
I_fast 2.1 %, I_att 2.7 %, I_boost 2.0 %, and the attack's rest current
3.3 nA. Over the 32 draws of the whole run of 80c4694: compression
0.17-0.99 dB, peak spread 0.0001-0.06 dB, attack 2.68-3.48 us, release
12.5-19.4 us, wake-up 7.84-8.80 us, floor gain -0.23 to +0.06 dB; over 16
draws a corner, compression's mean + 3 sigma 1.04-1.79 dB, and at
ss_cold and ss_hot, WAKE at 0 and 148 ns, wake-up's 8.90-9.19 us and the
late distance from final 1.14-1.78 dB.

## Not met

Every row of the specification and of the project is met in the whole run
of 80c4694, on its draws: 8 a corner, and 16 a corner for the mean + 3
sigma rows (compression at every corner; wake-up and its late distance from
final at ss_cold and ss_hot, with WAKE at 0 and 148 ns after a tone zero
crossing). What stays open:

- Wake-up is judged on its draws and on two phases of WAKE against the
  clock; the time of a draw jumps by about 2 us once a late undershoot
  passes 2 dB, which is why the late distance has a row of its own. Before
  the DC reference's capacitor was made a quarter, that distance read 3.14
  dB (mean + 3 sigma, ss_cold, 148 ns) and two of its draws took 10.8 and
  10.6 us (`doc/failures.md`).
- The smallest margin among the rows met: compression's mean + 3 sigma,
  1.79 dB at ss_cold.
- Not drawn: the comparator, integrator and bias block are simulated as
  schematics with estimated wire loads; only the gain cell and follower are
  drawn and extracted.
