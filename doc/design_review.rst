Trokel design review
====================

The plan was reviewed before design work by reviewers who had no part in it
(findings R1 to R9), and a second review of the plan added cases S1 to S3.
Each row gives the failing case, its severity, the fix taken in the circuit,
logic or measurement, and the run that covers it. "tt" runs are
``signoff sim signoff/trokel.toml BENCH --corner tt``, on the schematic
until the gain cell and follower were drawn and on their extracted netlists
since; "every corner" is ``signoff run signoff/trokel.toml``. Rows whose covering
run is not built yet say so and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With a fixed input bias the replica current moves 30x with gain and
       the comparator threshold drifts by 20 dB at +20 dB input.
     - blocks compression
     - The common-mode loop senses the output side (M3a, M3b against
       I_O = 3 uA) and sets the input pair's bias; output and replica carry a
       fixed standing current at every gain, the input pair I_O/G (95 uA at
       -30 dB, class A).
     - ``compress`` at every corner and with 8 mismatch seeds (mismatch
       unmet, pending); ``comparator`` prints the threshold at G = 1 and
       -30 dB, project row ``knee_shift`` (0.10-0.19 dB).
   * - R2
     - The follower's body effect (slope 1/n) makes every time 1.22-1.35x
       longer than the thermal-voltage law.
     - blocks release, model
     - Timing currents are sized from the VINT span that the transistors
       need for 23 dB through the follower (0.165 V at tt), not from U_T:
       I_rel = 125 nA, I_att = 3 uA.
     - ``release`` and ``attack`` at every corner; ``model`` fits the law
       through the follower at each corner (local V_S 44-59 mV at the floor,
       ``model.v_s0_mv``) and row ``model_attack`` compares the times.
   * - R3
     - Clamps and a preset fixed in volts miss at the temperature ends;
       a clamp inside the range moves the compression.
     - blocks compression, release, wake-up
     - No clamp on VINT. The follower's FLOOR flag (S2 within 2 mV of VSS)
       stops the release and turns on a hold current; PRESET drives VINT to
       PREF, a follower replica standing on a PTAT drop across a kit poly
       resistor.
     - ``compress`` (+0 and +30 dB), ``release``, ``attack_quiet``,
       ``wakeup`` (sequencer co-simulated) at every corner.
   * - R4
     - Counting the filter fixture's standing bias puts supply at 192 uA and
       power-down at 20 uA.
     - blocks power-down
     - The filter fixture has its own bench supply (VDDF); ``supply`` and
       ``powerdown`` count the macro's VDD pin and its three reference pins.
     - ``supply`` (tt), ``powerdown`` (ff_hot).
   * - R5
     - A 125 nA replica knee needs a comparator current gain of 86.
     - risks compression
     - Replica pair at half scale (knee/2 = 0.5 uA); the comparator compares
       currents on high-impedance nodes and swings rail to rail.
     - ``compress``; ``comparator`` prints the current gain a_c. The
       project row ``comparator_gain`` (at least 20) came from this static
       argument and was replaced by ``peak_spread`` (R26).
   * - R6
     - The attack law assumed 50 % duty; read from 1 us peaks the attack is
       4.5-5.5 us.
     - risks attack
     - The comparator fires on both half-cycles; I_att = 3 uA from the
       charge that 25 dB needs at the measured duty; times are interpolated
       between half-period peaks.
     - ``attack`` at every corner; ``tests/test_measure.py`` (known
       envelopes).
   * - R7
     - At ss, 1.62 V, -40 C a pfet_01v8 filter diode leaves M2 out of
       saturation (-3 dB).
     - risks compression
     - The filter fixture is a pfet_01v8_lvt diode; S1 = VSS.
     - ``compress.headroom_v`` at every corner (printed).
   * - R8
     - "Within 2 dB of final" passes a loop that never moves (release sink
       open, sequencer stuck in power-down).
     - risks release, wake-up
     - The measure prints no figure unless the final value is within 2 dB of
       the knee and the envelope after the event lies at least 6, 20 or
       10 dB from it, on the expected side.
     - ``tests/test_measure.py`` (flat envelope); planted fault
       ``tests/faults/release_sink_open.patch``, caught by the project row
       ``release_final`` (design review R16); the stuck-sequencer fault is
       pending (``fault_logic``).
   * - R9
     - During BOOST with 11 x I_rel the output sits 2.3 dB above the knee;
       a first-entry time reads 1 us early.
     - minor
     - I_boost = 8 x I_rel; times are the last entry into the band.
     - ``tests/test_measure.py``; ``wakeup`` at every corner.
   * - S1
     - A one-polarity knee comparison turns a differential offset into a
       compression error that a signed-peak measure misses (+3.2 dB at 5 mV).
     - blocks compression
     - Both polarities are compared with the knee; the compress and loop
       measures take the worst half-cycle peak of abs(i); offset enters the
       error budget through the mismatch runs.
     - ``compress`` with 8 seeds; ``tests/test_measure.py`` (DC offset in
       both signs).
   * - S2
     - Leakage pulls VINT far below the floor during a quiet period and
       delays the next attack by about 10 us.
     - risks attack
     - At the floor the integrator sources a hold current (about I_rel/2,
       60 nA, twenty times the plan's 3 nA leakage budget on VINT) in place
       of the release, so VINT rests on the floor.
     - ``attack_quiet`` (a project row: 60 us quiet at knee -10 dB, then
       +30 dB, at most 5 us) at every corner; ``leakage`` at ff_hot (2 ms
       at the floor with no tone, then +30 dB): project rows
       ``attack_after_leakage`` and ``vint_leakage``.
   * - S3
     - Short M1 and long M2 channels leave the gain at S2 = S1 undefined
       (+5 dB or -5 dB at the floor).
     - blocks the limiter
     - M1, M2, M2' and M3 are one unit device (15/0.5) in one cell; the
       common-centroid array comes with the layout.
     - ``supply.floor_gain_db`` (project row ``floor_gain``, two-sided,
       8 seeds at every corner, design review R17); the layout is pending.

Review of the first transistor build
------------------------------------

The first build was reviewed as a whole (findings R10 to R25, with R20 to
R25 from the revised plan). The covering runs are ``signoff run
signoff/trokel.toml`` (schematic, four corners, 8 seeds at each where the
row has samples) unless a row says otherwise; figures are in the README's
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The comparator was not the specification's second symmetrical
       mirror: no common-mode loop, so its stability row printed nothing.
     - blocks comparator_cm_stability, startup
     - ``spice/trokel_comparator.sp``: input pair PDA/PDB with a
       common-mode loop of gain two (P3A/P3B, NS, NS2 against PCM, N5,
       N6A/N6B, the reference's Q3-Q6), both half-cycles compared through a
       class-AB difference node, clamps (the reference's Qda/Qdb) and an
       attack current proportional to the excess, saturated at I_att.
     - ``stability`` (``comp_cm_pm_deg`` and ``comp_cm_dc_db`` from a Tian
       probe, row ``comparator_cm_stability``); ``startup`` watches both
       common-mode loops; ``comparator`` (thresholds, current gain).
   * - R11
     - lvt comparator mirrors of 2-4 um^2 put 278 nA (1 sigma) on each
       polarity's threshold.
     - blocks compression
     - The DC errors ahead of the difference node are one offset of it and
       the DC reference removes them; the knee path is long units in strong
       inversion; bench reference mirrors of 320 um^2.
     - ``compression`` with 32 draws; ``doc/mismatch.md``.
   * - R12
     - An output offset o leaves the other peak 2 o low while the
       comparator's own offsets are not referred to the replica's DC.
     - blocks compression
     - DC reference inside the comparator: it balances the two half-cycles'
       attack charge, so the output offset counts once; I_O 2.5 uA
       (measured 2.9 at unity), M6 4 x 20/1 a side.
     - ``compression`` with 32 draws (pending where it misses);
       ``bandwidth`` at ss_hot.
   * - R13
     - I_rel from one 0.5/1 unit: about 13 % (1 sigma), against a 9 %
       release margin at ss_cold.
     - blocks release
     - Every timing mirror made of repeated units in strong inversion;
       I_rel 2.3 %, I_boost 2.0 %, I_att's bias part 1.3 % (budget in
       ``doc/mismatch.md``).
     - ``release``, ``attack``, ``wakeup`` with 32 draws.
   * - R14
     - A row with samples was judged at tt only.
     - blocks compression at the extreme corners
     - The lock lists all four corners (copied unchanged).
     - the lock (``signoff lock``).
   * - R15
     - Phase margins were estimated from step overshoot.
     - risks every loop
     - Tian probes (0 V sources in the loops, current injection by the
       bench) at the unity-gain floor, S2 = 30 mV and -30 dB; the step
       estimate stays as a printed cross-check.
     - ``stability``: cell, follower and comparator loops, and the
       comparator's level-shifted input diode (printed, no row).
   * - R16
     - The release fault was judged by an own script.
     - risks the faults check
     - The release measure prints ``final_db`` on every run, held by the
       project row ``release_final``; the fault names that row.
     - ``signoff run`` faults check.
   * - R17
     - The floor-gain row was one-sided and had no mismatch draws.
     - risks compression at +0 dB
     - ``floor_gain`` is two-sided (-1.5 to +0.5 dB) with 8 seeds at
       every corner.
     - ``supply.floor_gain_db``.
   * - R18
     - The wake-up figure was the boost window, with the output 2.3-3.1 dB
       above the knee while boosted.
     - minor (met)
     - I_boost 1 uA = 7 x I_rel against the proportional attack (24-48 x
       the excess, saturating at I_att = 3 uA): while boosted the loop
       holds the output near the knee.
     - ``wakeup`` with 32 draws.
   * - R19
     - The gain law steepens where M1 leaves weak inversion.
     - minor
     - Carried by the model's fit: the law is VINT at every 5 dB of gain
       from the gain cell and follower's block run, so the local V_S grows
       from 44-59 mV at the floor to 127-172 mV at -30 to -35 dB.
     - ``model`` (rows ``model_attack``, ``model_release``).
   * - R20
     - I_O = 2 uA clips the output at +6 dB, so the attack measure refuses.
     - blocks attack
     - I_O from IB = 2.5 uA, 2.47-2.9 uA as measured.
     - ``attack`` with 32 draws.
   * - R21
     - A DC-reference loop as fast as the bias stage sees the tone small.
     - blocks compression
     - The DC reference integrates the clamps' excess currents, which flow
       only at the tone's peaks; it is off while the attack saturates (long
       lobes after a step do not kick it) and below a pump threshold (a
       quiet period does not drift it); C_D is shorted in power-down.
     - ``compression``, ``wakeup``, ``leakage`` (2 ms quiet, then attack).
   * - R22
     - The DC reference's own sensing path brings back a mirror offset.
     - blocks compression
     - The reference senses the clamps' excess currents after the knee
       comparison, so the replica's and the mirrors' DC offsets ahead of
       the difference node are all nulled; what remains is the knee paths'
       mismatch and the pumps' (budget in ``doc/mismatch.md``).
     - ``compression`` with 32 draws.
   * - R23
     - Attack and boost sized from one-polarity duty.
     - minor
     - Both half-cycles fire; the comparator bench prints its attack pulse
       at the knee (``pulse_ns``).
     - ``comparator``, ``attack``, ``wakeup``.
   * - R24
     - The mismatch draws cost up to 88 CPU-minutes.
     - minor
     - CI time measured on a clean clone (README).
     - ``.ci/run``.
   * - R25
     - The timing envelope included the output's DC offset.
     - blocks release, wake-up
     - Attack, release and wake-up read the tone's amplitude, half its
       peak-to-peak a period (``measure/envelope.py``).
     - ``tests/test_measure.py`` (steps with a DC offset of either sign);
       ``release`` with 32 draws.

Review of the drawn build (compression)
---------------------------------------

The drawn build met every macro row but compression (1.32-4.29 dB over the
32 draws, 1.72 dB at nominal tt). Its compress runs were read half-cycle by
half-cycle, and findings R26 to R31 were added. No limit of the
specification moved. The project row ``comparator_gain`` (at least 20) was
replaced by ``peak_spread`` (at most 1 dB), because a static current gain
says nothing of the limit cycle that R26 found, and a large gain makes it
worse.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - The kick of one firing grows about 5.7 dB per dB of overshoot, so the
       half-cycle map P' = P + d - k(P), which has equal peaks only for
       0 < k' < 2, fires in bursts and the peaks spread 2.9 dB.
     - blocks compression
     - A proportional attack whose small-signal gain sets the kick slope
       near one at the settled overshoot, with a steep path above 0.6 I_att
       for large steps; K 0.89 uA, set for a settled peak on the knee.
     - ``compress`` with 32 draws, row ``peak_spread``; the model bench
       prints the droop and the kick slope at each corner.
   * - R27
     - I_rel of 143 nA droops the gain 1.15 dB a half-cycle near unity,
       and a lower I_rel breaks the release row at ss_cold (36.6 us of 40).
     - risks compression, THD
     - Two-rate release: I_rel/2 while the comparator has fired within
       about 3 us (FIRE), a fast sink of 357 nA otherwise.
     - ``release`` and ``compress`` with 32 draws; ``model_rel`` (the fit
       measures both rates).
   * - R28
     - VPLA and VPCC, 0 V sources inside the comparator, are ideal elements
       in a product block.
     - minor
     - Pin pairs CMX/CMR and GAS/GA, joined in ``trokel_agc``; the
       stability bench breaks the loops between them.
     - ``stability`` (row ``comparator_cm_stability``).
   * - R29
     - The mixer fixture pushed 1.8-3 uA of DC into each input, so near
       unity the bench set the cell's bias.
     - risks compression, stability, floor gain
     - The fixture's 100 kOhm is AC-coupled (zero DC, printed as
       ``mixdc_na``); a set DC current per side stands for the mixer's
       common mode.
     - ``compress`` (``mixdc_na``); row ``compression_cm`` at -1 and +1 uA,
       ss_cold and ff_hot.
   * - R30
     - The threshold current I_TH held PXD at VDD between lobes, so each
       firing slewed PXD and then delivered a saturated 0.4-0.5 pC.
     - blocks compression
     - No dead zone: a bleed keeps PXD conducting and a twin stack takes
       it back out of AT (rest current within +-2 nA); the slow release
       replaces the 8 % rise of I_rel.
     - ``compress``, ``attack``, ``release`` with 32 draws;
       ``comparator`` (``rest_na``); ``leakage`` at ff_hot.
   * - R31
     - At ss_cold the floor segment (knee +0) holds the floor loss, the
       output pair's own offset and the floor's dither; no loop change
       brings every draw under 2 dB.
     - blocks compression
     - The loop's part is mended (R26, R27, R30), and S2's residual at the
       floor is reduced in the follower. The output pair's offset
       (61 nA, 1 sigma) and the mixer's share of the input current remain.
     - ``compress`` with 32 draws, ``floor_gain`` with 32 draws; the row
       stands in ``signoff/pending`` while a draw misses.

   * - R42
     - Outside the locked draws, knee +0 missed 2 dB at ss_cold (2.71 dB):
       0.8 dB floor loss, 75 nA output offset.
     - blocks compression
     - Regulated input with cascodes recovers the floor; larger quad units;
       weaker hold at the floor.
     - rows ``compression_3sigma``, ``input_loop_stability``
   * - R43
     - The offset correction restarted from zero at wake-up; one polarity
       fired and its pump needed 40 us: 14.1 us on a draw.
     - blocks wake-up
     - Acquisition pair on Z's sign during BOOST; the pumps trim.
     - rows ``wakeup``, ``wakeup_3sigma`` (60 us record)
   * - R44
     - VD ended the boost window up to 76 mV off its settled value; pumps
       at 2.7 mV/us left one polarity 2.2 dB low.
     - blocks wake-up
     - C_D a quarter: the pumps trim four times faster.
     - row ``wakeup_late``
