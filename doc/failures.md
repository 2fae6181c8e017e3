# Design failures met on the way

Each entry: what failed, in which run, its cause, and the fix.

## Follower floor flag stuck high at ss, 1.62 V, -40 C
- Run: gain cell and follower, DC sweep of VINT at ss -40 C (block run).
- Seen: FLOOR = 1 over the whole VINT range.
- Cause: the flag was a skewed inverter on Y; with pfet_01v8 |VT| = 1.12 V
  and 1.62 V supply, its pull-up was off at Y = 0.74 V (normal operation), so
  the inverter read Y as high.
- Fix: a current comparison. A 2 uA copy of I_V pulls FLB up against a
  narrow, long nfet on Y that reaches 2 uA only at Y ~ 1.1 V; MF2 made wide
  (40/0.5) so that S2 is within 2 mV of VSS when the flag trips. FLOOR now
  trips at S2 = 1-2 mV at tt, ss -40 C, ff 85 C and ss 85 C.

## Bias mirrors too slow to start in the 1 us bias stage
- Run: bias, follower, integrator and gain cell, wake-up transient at tt.
- Seen: 0.9 us after EN_BIAS the follower's I_V had not started; S2 sat at
  0.41 V with VINT at 0.53 V.
- Cause: the PTAT mirror's gate node carried 162 units of 2/4 (11 pF of gate)
  fed by 1 uA: 3.6 us to charge.
- Fix: units of 0.5/1 (8 units in the diode, 81 in all, ~0.35 pF).

## Preset too slow through a resistor-degenerated replica
- Run: the same wake-up transient at tt.
- Cause: the follower replica's source stood on the PTAT resistor itself,
  so the preset transient flowed through 42 kOhm (time constant ~1 us).
- Fix: the resistor's drop is copied onto VP by a flipped follower that sinks
  the transient; VINT now reaches PREF within the bias stage.

## Preset switch dead zone at ss, 1.62 V, -40 C
- Run: the wake-up transient at ss -40 C.
- Seen: VINT only reached 0.92 V of 0.77 V target after 1 us.
- Cause: standard-VT transmission gate: neither half conducts at 0.9 V with
  a 1.62 V gate drive at ss cold.
- Fix: nfet_01v8_lvt and pfet_01v8_lvt switches.

## Power-down current 79 uA, then 7.4 uA at ff 85 C
- Run: `signoff sim signoff/trokel.toml powerdown` at tt and ff_hot.
- Cause 1: in power-down the follower pulled Y to VDD while VINT was at VDD,
  so MF1 and MF2 conducted from VDD to VSS.
- Fix 1: Y is held at VSS and the flag node high in power-down.
- Cause 2: the mixer's DC level (through its 100 kOhm) kept the gain cell's
  input gates at ~0.5 V, so M2/M2' passed current from the comparator's
  diodes and the filter into S2.
- Fix 2: the input gates are pulled to VSS in power-down.
