# Mismatch budget

The kit draws threshold voltage only, one draw per instance (an instance with
`m=` is one draw for all its units), with
sigma_VT = A * f(W, L) / sqrt(W * L): A = 3.36 mV*um (nfet_01v8), 5.86
(pfet_01v8); f is the kit's own geometry factor on nfet_01v8
(`models_fet.spice`, 1.0 at W >= 7 um, 1.17 at W = 1.2, 1.46 at W = 0.5), 1
on pfet_01v8. A mirror's ratio error is sigma(dVT) * gm/Id, so every matched
ratio below is made of repeated instances of one unit device, in strong
inversion on long channels where that is possible.

This file covers the bias block's mirrors, the integrator's release and
boost mirrors, the gain cell's output offset and standing current, the bench
reference mirrors, and the comparator (its own section, below).

## Runs

- **[S] linear sensitivities**, tt, schematic: every MOSFET instance of the
  named cells gets a 0 V source in series with its gate; each is stepped by
  1 mV in a DC operating point, and the change of each quantity is recorded.
  A device's share is |d x / d VT| * sigma_VT; the budget is their root sum
  square. Circuits: those of `benches/mirrors.sp` and
  `benches/gaincell_dc.sp` (unity gain, and S2 for -30 dB: 0.158 V for the
  present gain cell, 0.179 V for the former one). This is a design script,
  not kept; gm/Id comes from the same operating points (device gm over Id,
  or the sensitivity over sigma_VT and the unit's current).
- **[M8]** `signoff sim CONFIG mirrors --corner tt --samples 8` and the same
  for `gaincell_dc` (seeds 1 to 8), with a configuration that lists the two
  decks beside the project's cells and corners. The two decks are in
  `benches/`; they are not yet listed in `signoff/trokel.toml`.
- **[M40]** `gaincell_dc` as [M8] with `--samples 40`, at tt and ss_cold.
- **[B40]** `signoff sim signoff/trokel.toml compress --corner ss_cold
  --samples 40`, extracted core, outside CI.
- **[B8]** whole-loop benches of `signoff/trokel.toml` with `--samples 8`,
  named where used.

## Timing and reference mirrors (bias block, integrator)

Units (operating point at tt from [S]):

| unit | device | W/L (um), area | current | gm/Id (/V) | sigma_VT |
|---|---|---|---|---|---|
| T (IBT) | nfet_01v8 | 1.2/7, 8.4 um^2 | 1.0 uA | 8.4 | 1.36 mV |
| C (IBC) | nfet_01v8 | 2/8, 16 um^2 | 0.5 uA | 13.7 | 0.91 mV |
| K (IKNEE) | nfet_01v8 | 3/12, 36 um^2 | 0.5 uA | 13.8 | 0.58 mV |
| P (integrator, IR) | pfet_01v8 | 6/8, 48 um^2 | 1.0 uA | 9.3 | 0.85 mV |
| R (integrator, RD) | nfet_01v8 | 0.5/20, 10 um^2 | 141 nA | 8.1 | 1.54 mV |

Ratio errors, 1 sigma, tt:

| quantity | devices (instances) | nominal | budget [S] | in current | measured [M8] | first build [S] |
|---|---|---|---|---|---|---|
| IR, bias part | XMIR against XMDT (T, 1:1) | 1 uA | 1.60 % | 16 nA | 1.48 % | 23.4 % |
| I_slow, IBT pin's diode to the slow release sink | XMDT, XMIR (T); XMRP, XMRP2 (P, 1:1); XMRD1-7, XMREL and XMREL2 in series (R, 7:1/2) | 68 nA | 2.18 % (T pair 1.60, P pair 1.10, the series pair 0.88, XMRD 0.47) | 1.5 nA | not run on this netlist (2.49 % for the former single XMREL) | 24.4 % |
| I_fast, the same to the fast sink | as I_slow, plus XMBST1-2 (R, 2:7) | 357 nA | 2.13 % | 7.6 nA | not run on this netlist | |
| I_boost, IBT pin's diode to the boost sink | as I_slow, XMBST1-7 (R, 7:7) | 1.0 uA | 2.04 % | 20 nA | 1.06 % | 24.3 % |
| IA, bias part | XMIA1-3 against XMDT (T, 3:1) | 3 uA | 1.31 % | 39 nA | 1.50 % | 23.0 % |
| IV, bias part | XMIV1-2 against XMDT (T, 2:1) | 2 uA | 1.39 % | 28 nA | 1.66 % | 22.5 % |
| IK (knee/2) | XMIK against XMDK1-2 (K, 1:2) | 0.5 uA | 1.00 % | 5 nA (10 nA of the knee) | 1.06 % | 3.2 % |
| IB | XMIB1-5 against XMDC1-8 (C, 5:8) | 2.5 uA | 0.71 % | 18 nA | 0.93 % | 4.5 % |

"First build" is the same [S] run on the previous netlists, counting each
`m=` instance as the single draw that the kit makes of it (the IBT diode, 8
units of 0.5/1 with `m=8`, is one draw of sigma_VT 8.1 mV at gm/Id 20).
I_rel is IR/7 since this change (it was IR/8 of a 125 nA path): see
`doc/failures.md`, "Attack refused at ss, -40 C".

Systematic (no mismatch, [M8]'s deck at tt): IR -0.5 %, I_rel -0.9 %,
I_boost -0.9 %, IK +1.9 % (the comparator's IK pin sits at 1.30 V against
0.66 V on the diode). At ss, 1.62 V, -40 C every output of unit T reads about
-1.5 % and I_rel -2.7 % (output pins at 0.33-0.40 V).

Whole paths that leave this change's files (for their owners; [S], tt):

| quantity | devices outside this change | their share | end to end |
|---|---|---|---|
| I_V into the follower's Y | trokel_follower XMPD, XMPV (pfet 2/2 at 2 uA, sigma_VT 2.93 mV) | 3.2 % | 3.5 % (over 3 %) |
| I_att out of the comparator | trokel_comparator XPA, XPLIM (pfet 3/6 at 3 uA, sigma_VT 1.38 mV, gm/Id ~12, estimate) | 2.3 % | 2.7 % |

## Bench reference mirrors (`benches/lib/fixtures.sp`, trokel_refs)

| reference | devices | W/L, area a side | current | gm/Id | sigma_VT | budget [S] | in current | measured [M8] | first build [S] |
|---|---|---|---|---|---|---|---|---|---|
| IBC | XRC1, XRC2 | 16/20, 320 um^2 | 4 uA | 5.0 | 0.33 mV | 0.23 % | 9 nA | 0.21 % | 4.4 % |
| IBT | XRT1A+XRT1B, XRT2A+XRT2B (series pairs) | 2 x 8/20, 320 um^2 | 1 uA | 7.0 and 3.1 | 0.46 mV each | 0.25 % | 2.5 nA | 0.29 % | 6.3 % |
| IKNEE | XRK1A+XRK1B, XRK2A+XRK2B (series pairs) | 2 x 8/20, 320 um^2 | 1 uA | 7.0 and 3.1 | 0.46 mV each | 0.25 % | 2.5 nA of the knee | 0.36 % | 6.3 % (63 nA) |

The gm/Id pair is that of the lower and the upper device of a series pair;
the lower one carries most of the sensitivity.

## Gain cell (output pair, IB = 2.5 uA)

| contributor | devices | W/L, area | current a unit | gm/Id | sigma_VT | budget [S], unity | at -30 dB |
|---|---|---|---|---|---|---|---|
| input pair | XM1a1, XM1a2, XM1b1, XM1b2 | 30/0.75, 22.5 um^2 | 1.25 uA | 23.7 | 0.71 mV | 21 nA | 21 nA |
| output pair | XM2a1, XM2a2, XM2b1, XM2b2 | 30/0.75, 22.5 um^2 | 1.25 uA | 23.9 | 0.71 mV | 21 nA | 22 nA |
| input bias sources | XM6a1-4, XM6b1-4 | 20/1, 20 um^2 | 0.63 uA | 17.3 | 1.31 mV | 20 nA | 17 nA |
| input loop and cascodes | XMCa/b, XMOa/b, XMRa/b, XMS | 40/0.5, 20/0.5 | | | | under 0.5 nA | under 0.5 nA |
| **output offset, all** | | | | | | **36 nA** | **35 nA** |

Measured: [M40] 41 nA at unity and 40 nA at -30 dB at tt, 50 nA and 48 nA
at ss_cold (gm/Id is higher at -40 C). Target 50 nA: met at tt. The common
gate MC carries M1's current whatever its threshold, and a cascode's
threshold moves only its source, so neither shifts the output. The input
bias sources M6 are now a third of the total; a longer M6 (20/2) took
4 nA off the total but put the M5 diode's pole under the common-mode loop's
crossing (38.5 deg at ff_hot), so M6 stays at 20/1. The former cell (units
of 15/0.5, IB = 2.5 uA, I_O 2.9 uA from drain-voltage effects): 61 nA [S],
65 nA [M40].

Standing current I_O (a common-mode quantity): MB, MREF (16/4, 64 um^2,
2.5 uA, gm/Id 12.3, sigma_VT 0.73 mV) 23 nA each, M3a and M3b 21 nA each,
the four M2 units 11 nA each: 48 nA at unity [S]; measured 45 nA [M40];
plus IB from the bias block, 18 nA.

I_O itself, `gaincell_dc` without mismatch: 2.50 uA at unity and at -30 dB
at every corner (2.497-2.505 uA), since the cascodes give the output, replica
and sense devices the same drain voltage. The input pair carries 129 uA a
side at -30 dB at tt (121-137 uA at the four corners), against the 31.6 uA
input peak: class A.

Layout (layout/trokel_gaincell.tcl, doc/layout.png): the twelve
30/0.75 units of M1, M2, M2' and M3 stand in one 2 x 6 common-centroid array
inside a ring of dummy units (4 x 8 in all): M1a, M1b, M2a and M2b each have
their two units on opposite corners of a cross about the centre, so a linear
gradient cancels in the input-output ratio that sets G = 1; the single units
M2'a/M2'b and M3a/M3b stand one above the other at the row ends (M3 left,
M2' right), the upper row being the lower one's other side, column by
column, so that the wiring of the two sides is drawn as mirror images
(doc/failures.md, "wake-up refused on the drawn gain cell"). The VB replica
M1R takes a place in the top dummy row; its match to M1 sets only INP's DC
level. M5, M6 and M6R are a 2 x 6 common-centroid array of 20/1 units with
dummy columns; MB and MREF are drawn ABBA in 8/4 halves. The cascodes and MC
(units of 20/0.5) stand in their own array below the quad, each row its own
mirror image. Each quad unit is drawn as two fingers of half its width
(15/0.75, 10/1 for M5 and M6); the kit draws one threshold per finger, and
two draws of W/2 give the sigma of one of W (the geometry factor is 1 at
15 um), so the budget above holds for the extracted netlist.

## Comparator (spice/trokel_comparator.sp)

Estimate from sigma_VT = A/sqrt(WL) and gm/Id at the operating point (tt,
from the simulator's operating points while sizing); the [S] script above
was not run on the comparator. Quantities are in nA of the output current i
(the knee is 1000 nA).

| contributor | devices | W/L, area | current | gm/Id | sigma_VT | error | in i |
|---|---|---|---|---|---|---|---|
| DC offsets ahead of Z (replica pair M2'a/b, PDA/PCA, PDB/PCB, NDB/NCB, N6A/N6B) | see the netlist | 7.5-55 um^2 | 0.3-1.8 uA | 20-25 | 0.75-1.36 mV | ~80 nA (1 sigma) | nulled by the DC reference (range +-0.25 uA) |
| AC ratio of s (PCA:PDA, PCB:PDB, NCB:NDB) | pfet 11/5; nfet 5/4 | 55, 20 um^2 | ~1.8 uA | ~20 | 0.79, 0.75 mV | 2.2 %, 2.2 %, 2.1 % | 19 nA (gain of s: root sum square / 2) |
| knee, positive (PK:PKP 4 x 1.6/8 on 2 x 2/8; NK:NKP 2/16) | pfet, nfet | 12.8, 32 um^2 | 0.22 uA a unit; 0.89 uA | ~8 | 1.64, 0.59 mV | 1.05 %, 0.67 % | 11 nA |
| knee, negative (PK:PKN, 4 x 1.6/8 on 2 x 2/8) | pfet | 12.8 um^2 | 0.22 uA a unit | ~8 | 1.64 mV | 1.05 % | 10 nA |
| knee, mean of the two (the DC reference balances their difference) | | | | | | | 7 nA |
| knee reference IK from the bias block | XMIK, XMDK1-2 | | 0.5 uA | | | 1.00 % | 9 nA |
| replica AC ratio to the output (M2' one unit against M2 two) | 30/0.75 units | 22.5 um^2 | 1.25 uA | 24 | 0.71 mV | ~1.7 % | 16 nA |
| DC reference's sensing (pumps NPU:PPX, PPN:NNX and their thresholds) | | | 10-50 nA | | | balance of firing charge | < 10 nA (estimate) |
| DC reference's acquisition while BOOST (QA:QB lvt 2/2, pfet_01v8's constant taken for the lvt pair; QM:QN nfet 1/8) | | 4, 8 um^2 | ~9 nA a side | ~25 | 2.9, 1.5 mV | input offset ~4.5 mV at Z (the mirror's 5 % referred to the pair) | ~27 nA of the acquired mean (Z's ~170 kOhm near zero current); the pumps trim it after the window, so it is not a term of the settled threshold (estimate) |
| **threshold of one polarity, all terms** | | | | | | | **~28 nA** |

With the output pair's offset (36 nA at tt, above) the settled peaks spread
by about sqrt(28^2 + 36^2) = 46 nA (1 sigma), 0.4 dB; 32 draws reach about
2.5 sigma, 1.0 dB, on top of the nominal error. The regulated level measured
over the draws spreads more than that (3.5 % at ss_cold, compress over 16
seeds, schematic), so the estimate above leaves out a term.

The attack's rest current: the bleed I_B (about 26 nA at tt) passes the
attack diode PXD and is taken back out of AT by a twin stack, so the 2/2
pfet pair PXD, PXO (4 um^2, sigma_VT 2.93 mV, weak inversion) puts about
12 % of I_B, 3.3 nA (1 sigma), on the current into VINT at rest. The
integrator's hold (22-29 nA) keeps VINT on the floor against it, and in
the loop the rest current is a small part of the slow release (68 nA).

The timing currents that pass the comparator: I_att (XPA to XPLIM, 1:1,
3/6 pfet, 18 um^2 at 3 uA) 2.3 % (estimate), 2.7 % end to end with the bias
block's 1.31 %. The follower's I_V mirror (XMPD, XMPV 2/2 pfet) is 3.2 %,
3.5 % end to end, over the 3 % that the timing currents are held to; I_V is
not a timing current (it biases the follower), and the mirror is left as it
is.

## What the loop shows with 8 seeds at every corner

From the whole run of `.ci/run` on a clean clone of revision 80c4694
(`signoff run signoff/trokel.toml`; the gain cell and follower extracted, the
other blocks as schematics; 8 seeds at each of the four corners, 16 for
compression_3sigma, and 16 at ss_cold and ss_hot, WAKE at 0 and 148 ns,
for wakeup_3sigma and wakeup_late):

- compression: 0.17 to 0.99 dB over the 32 draws; mean + 3 sigma of 16
  draws 1.04 (ss_hot) to 1.79 dB (ss_cold). The worst draws sit on the knee
  +0 segment, where the output offset and the floor gain or the regulated
  level's spread add.
- The output's DC over the knee +0 segment, from the run of 53849b4 (the
  same gain cell, whose draws come first in the netlist and so are the same
  seeds' here): 39.3 nA rms at ss_cold and 32.6 nA at tt over seeds 1 to 16
  (75 nA at ss_cold for the former cell, 40 seeds).
- Outside CI, on 53849b4, 40 draws at ss_cold ([B40]: compress with
  `--samples 40`): 0.13-1.71 dB, mean + 3 sigma 1.81 dB.
- peak spread of one polarity: 0.0001 to 0.06 dB.
- attack 2.68-3.48 us, release 12.5-19.4 us, wake-up 7.84-8.80 us (boost
  window 6 us; each polarity against its own final value), wake-up's mean +
  3 sigma 8.90-8.97 us (ss_cold) and 8.99-9.19 us (ss_hot), the late
  distance from final 1.14-1.78 dB (mean + 3 sigma), floor gain -0.23 to
  +0.06 dB.
- The DC reference's acquisition during the boost window: on seed 12 at
  ss_cold, the slowest of 16 draws before the acquisition path, VD reached
  about 80 mV of its settled 110 mV 3.4 us into the window (a scratch run
  of the path with its tail off IA, before the mirror was enlarged and the
  off-state pull-downs added; `doc/failures.md`); its own offset (about
  27 nA, estimate above) is trimmed by the pumps afterwards. Over 16 draws
  at ss_cold with C_D at 0.65 pF, VD ended the window 76 mV above to 13 mV
  below its settled value (WAKE 148 ns after a tone zero crossing); the
  pumps trim that residual, now on 0.17 pF.
- The comparator's static thresholds over seeds, with its DC reference held
  at zero correction, were measured on the former comparator (sigma 53 and
  63 nA); the devices ahead of Z are unchanged and the knee units are a
  little narrower (1.6/8 from 1.82/8), and the run was not repeated on this
  netlist.
