* leakage: leakage on VINT over a quiet period of 2 ms at the unity-gain
* floor, and the attack after it (design review S2). Three transient runs
* of the same circuit, in one deck.
*
* Run 1, the quiet period and the attack. The macro wakes up (harness
* order: bias and preset from 0.1 us, loop and boost from 1.1 us) with no
* tone (amplitude 0), releases from the preset to the unity-gain floor
* (FLOOR = 1) and rests there until T_STEP = 2.1 ms, a whole number of tone
* periods (1050 at 500 kHz), when a 500 kHz tone of knee +30 dB (31.623 uA
* amplitude) starts at its zero crossing; the record runs 200 us past
* T_STEP, so that the envelope has settled before its last 4 periods,
* which set the final value, at every corner run. The quiet part runs with a coarse maximum step (2 us; the floor's
* dither sets the steps there). From T_STEP the bench source VTS, a 200 ns
* trapezoid, puts a simulator breakpoint every 50 ns (20 a half period of
* the tone; measure/envelope.py needs 8), so the attack runs on fine steps.
* Written to leakage.raw (iout, vint, floor); `python3 -m measure attack
* --t-event 2.1e-3` gives t_us, from T_STEP until the tone's amplitude last
* enters +-2 dB of its final value (refused unless final is within 2 dB
* of the knee and the first period lies 6 dB above it).
*
* Run 2, the net leakage on VINT at the floor. The same wake-up and quiet
* period to T_STEP (no tone), with three bench sources on inner nodes
* (their series resistors, 1e15 ohm in run 1, altered to 1 ohm):
*   VLK on xdut.vint, at VINT_FLOOR, the mean of v(xdut.vint) over the last
*       200 us of run 1's quiet period;
*   RFL ties xdut.floor to VDD: FLOOR = 1 throughout, so the release and
*       boost sinks are stopped and their switches sit off with VINT across
*       them, as at the floor;
*   VHS on xdut.xint.hs, at VINT_FLOOR: the hold source's copy of I(IR)
*       runs into VHS, and the hold switch (on) carries no current, both its
*       ends being at VINT_FLOOR.
* With VINT held, no current charges C_INT, so VLK carries the net current
* of every device on VINT: the switches' channels (off), their junctions,
* the comparator's attack output at zero input, the follower's gate.
*   leak_na  = - mean of i(VLK) over 2.0 to 2.1 ms, nA. Positive = net
*              current leaving VINT through the devices, pulling VINT down
*              (VLK then sources it into VINT); negative = net current into
*              VINT, pushing it up.
* (ilk, the mean of i(VLK) in A, is printed too.) Sign checked with a 1 nA
* sink added from xdut.vint to ground: leak_na rose by 1.000 nA (ff_hot,
* run 2 alone, schematic).
* Runs 2 and 3 use Gear integration: trapezoidal integration rings on C_INT
* behind the 1 ohm (20 ps against 2 us steps); the mean is the same.
*
* Run 3, the comparator's share: run 2 again with VAT holding the
* comparator's attack output node xdut.xcmp.at at VINT_FLOOR, so that its
* output switch carries nothing.
*   leak_cmp_na = leak_na - (run 3's leak_na): the part of leak_na that
*                 comes through the comparator's attack output, same sign
*                 (ilk_nc, run 3's mean of i(VLK) in A, is printed too).
*
* Also printed, from run 1: quiet_ms (from the first rise of FLOOR to
* T_STEP; no figure, and the run fails, if FLOOR never rises),
* t_floor (that first rise, s), vint_floor_v (VINT_FLOOR, V), vd_shift_v
* (the comparator's DC reference v(VD) - v(VR), mean over the last 200 us
* of the quiet period, V: it starts from zero at wake-up, C_D being
* shorted in power-down, and drifts while there is no tone).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option scale=1e-6
.include benches/lib/cells.sp
.include benches/lib/harness.sp
.include benches/lib/start.sp
* tone amplitude: 0 during the quiet period, knee +30 dB from T_STEP = 2.1 ms
VAMP amp 0 pwl(0 0 2.1m 0 2.100001m 31.623u 2.3m 31.623u)
* breakpoints every 50 ns from T_STEP (fine steps for the attack only)
VTS ts 0 pulse(0 1 2.1m 50n 50n 50n 200n)
RTS ts 0 1meg
* probes on inner nodes: open (1e15 ohm, under 1 fA) in run 1, 1 ohm after
VLK lk 0 0
RLK lk xdut.vint 1e15
RFL vddm xdut.floor 1e15
VHS hs 0 0
RHS hs xdut.xint.hs 1e15
VAT at 0 0
RAT at xdut.xcmp.at 1e15
.save i(v.xf.vsp) i(v.xf.vsn) v(xdut.vint) v(xdut.floor) v(xdut.xcmp.vd) v(xdut.xcmp.vr) i(vlk)
.control
set num_threads=1
* --- run 1: quiet period, then the attack ---
tran 10n 2.3m 0 2u
let iout = (i(v.xf.vsp) - i(v.xf.vsn))/2
let vint = v(xdut.vint)
let floor = v(xdut.floor)
write leakage.raw iout vint floor
meas tran t_floor when v(xdut.floor)=0.9 rise=1
meas tran vint_floor_v avg v(xdut.vint) from=1.9m to=2.1m
let vdr = v(xdut.xcmp.vd) - v(xdut.xcmp.vr)
meas tran vd_shift_v avg vdr from=1.9m to=2.1m
let quiet_ms = (2.1e-3 - t_floor)*1e3
echo "quiet_ms = $&quiet_ms"
* --- run 2: VINT held at the floor voltage, hold and release off ---
alter vlk dc = $&vint_floor_v
alter vhs dc = $&vint_floor_v
alter vat dc = $&vint_floor_v
alter rlk = 1
alter rfl = 1
alter rhs = 1
option method=gear
tran 10n 2.1m 0 2u
meas tran ilk avg i(vlk) from=2.0m to=2.1m
let leak_na = -ilk*1e9
echo "leak_na = $&leak_na"
set leak = $&leak_na
* --- run 3: as run 2, the comparator's attack output held too ---
alter rat = 1
tran 10n 2.1m 0 2u
meas tran ilk_nc avg i(vlk) from=2.0m to=2.1m
let leak_cmp_na = $leak + ilk_nc*1e9
echo "leak_cmp_na = $&leak_cmp_na"
.endc
.end
