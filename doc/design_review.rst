Trokel design review
====================

The plan was reviewed before design work by reviewers who had no part in it
(findings R1 to R9), and a second review of the plan added cases S1 to S3.
Each row gives the failing case, its severity, the fix taken in the circuit,
logic or measurement, and the run that covers it. "tt" runs are
``signoff sim signoff/trokel.toml BENCH --corner tt`` on the schematic;
"every corner" is ``signoff run signoff/trokel.toml``. Rows whose covering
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
     - ``release`` and ``attack`` at every corner; the model row is pending.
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
     - ``compress``; ``comparator`` prints the current gain a_c, project
       row ``comparator_gain`` (at least 20; 469 worst).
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
       ``tests/faults/release_sink_open.patch`` (judged by
       ``tests/release_check.sh``); the stuck-sequencer fault is pending
       (``fault_logic``).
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
       +30 dB, at most 5 us) at every corner; the leakage on VINT at
       ff_hot and a quiet period of milliseconds are not simulated yet.
   * - S3
     - Short M1 and long M2 channels leave the gain at S2 = S1 undefined
       (+5 dB or -5 dB at the floor).
     - blocks the limiter
     - M1, M2, M2' and M3 are one unit device (15/0.5) in one cell; the
       common-centroid array comes with the layout.
     - ``supply.floor_gain_db`` (project row ``floor_gain``, every corner,
       no mismatch run yet); the layout is pending.
