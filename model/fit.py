"""Fit the real-number model (model/trokel_agc.sv) from block runs at one corner, and compare
its attack time with the transistors'.

Run by signoff as the command benches `model` and `model_rel` (signoff/trokel.toml), once a
corner each, in the project's root, with SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the blocks as signoff supplies them: the drawn gain cell and follower
extracted, the others' schematics), SIGNOFF_DIR (the run's folder), SIGNOFF_VDD and
SIGNOFF_CORNER set. Every deck and record goes into SIGNOFF_DIR; ngspice runs one at a time,
on one thread.

Block runs (the macro of spice/trokel_agc.sp with VINT brought out to a bench source and the
integrator's FIRE input cut from the comparator and driven by the bench; the harness's
supplies, host references, filter fixture and mixer fixture, its 100 kOhm DC-coupled (tdc =
1 s); the comparator's DC reference held at zero correction, as in benches/comparator.sp):
  gain law     VINT stepped by 10 mV from 0.3 V until the gain is 37 dB below its floor;
               gain i_out/i_in at 100 kHz (.ac, differential) against VINT; VG[k] is the
               VINT where the gain is 5k dB below its unity-gain floor (k = 0..7), so the
               law between knots is the measured, steepening one; G_F is the gain on the
               floor (the share of the input that the mixer's 100 kOhm takes). I_O: the output pair's standing current on the floor.
  CM loop      VINT at VG[2]: an input step to 3 I_O of output (class-A overload) for 2 us;
               W_CM, the rate of the gain cell's common-mode loop, is the least-squares
               match of the model's class-A sides and loop (cm_loop) to the output and the
               sides' mean through the step and the recovery after it.
  integrator   VINT at VG[3] (off the floor): the current out of VINT in each release case
               (RELEASE_CASES): I_SLOW with FIRE high, I_FAST with FIRE low, I_BOOST with
               BOOST and FIRE high; I_HOLD, the current into VINT on the floor (VINT 0.1 V
               below VG[0]); C_INT from the admittance of VINT at 100 kHz.
  comparator   at 0, -20, -25 and -30 dB re the floor (VINT 0.1 V below VG[0], at VG[4],
               VG[5], VG[6]): a transient sweep of the input current, scaled so that the
               output sweeps 0 -> +-2.2 uA and back, slowly (12.5 nA/us) through the band
               0.5-1.9 uA that holds the attack's rise; the attack current into VINT, less
               its value at zero signal, against the output current, each polarity the mean
               of its rising and falling passes. I_ATT is its saturated value; on each
               polarity the proportional part's line A (|i| - K) is the regression of the
               curve from 5 % to 13 % of I_ATT and the steep part's line A_S (|i| - K_S) the
               regression from 40 % to 80 %; the model interpolates them in dB of gain. T_D:
               on the floor, steps of the input current to an output of +-2 uA; the time
               from the output crossing K to the attack current reaching I_ATT/2, the mean
               of both polarities. T_DF: the same on the steps' falling edges, from the
               output falling through K to the attack current falling through I_ATT/2. T_HOLD: after the last step, the time from the attack
               current falling through 1 % of I_ATT to FIRE falling through VDD/2.
  preset       the whole macro on the harness's wake-up order with no tone: V_P is VINT at the
               end of PRESET, T_PRE the time from EN_BIAS to 63 % of the way from VDD to V_P.
Then the model is built with these parameters (Verilator, model/tb_model.sv) and run on a
bench's stimulus (its deck's PWL sources and benches/lib/start.sp); its times are taken by the
measure package's settle function, on the model's i_out, as the benches' posts take them.

    python3 model/fit.py attack    the model's attack against the transistors' attack bench
                                   (benches/attack.sp, on the same header and netlist), and
                                   the half-cycle droop and kick (model/halfcycle.py) at the
                                   compress bench's gains
    python3 model/fit.py release   the model's release alone (the short bench model_rel)
    python3 model/fit.py           both

Prints `name = number`: attack_err_pct, attack_us, attack_tr_us, droop<g>_db (the slow
release's droop in half a period), kick_slope<g> (dB of gain per dB of peak, at the peak where
the kick meets that droop), overshoot<g>_na, release_us and the fitted parameters; notes go to
stderr. Exits 1
on any failed simulation or fit. A time that the settle measure refuses (an envelope too
close to final after the event, or not settled by the end of the record) is left out with
its reason on stderr, and so is attack_err_pct when either attack time is; the other
figures are printed and the exit is 0, as the measure package does with a refused figure,
so that the refused row is not measured and fails.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.rawfile import read_raw, read_transient  # noqa: E402
from measure.settle import MIN_STEP_DB, envelope_after, settle  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import halfcycle  # noqa: E402

NP_PER_DB = math.log(10.0) / 20.0
KNOT_DB = 5.0        # gain between knots of the law
N_KNOTS = 8          # VG[0..7]: 0 .. -35 dB
F_TONE = 500e3
KNEE = 1e-6
VINT_FROM = 0.3      # gain-law sweep start, V (on the floor at every corner)
VINT_STEP = 0.01     # gain-law sweep step, V
GAIN_STOP_DB = 37.0  # the sweep stops once the gain is this far below its floor
STEP_OUT = 2e-6      # output current of the delay test's steps, A (about twice the knee)
STEP_TIMES = (1e-6, 3e-6, 5e-6, 7e-6)  # positive step on, off, negative step on, off
STEP_TAIL = 12e-6    # after the last step: FIRE's hold ends within it
CM_KNOT = 2          # the CM loop's overload step at VG[2] (-10 dB)
CM_OVER = 3.0        # its output-referred input step, in I_O
CM_TIMES = (1e-6, 3e-6, 5e-6)  # step on, off, end of record

# comparator sweep, in output current: slow through the band that holds the attack's whole
# rise at every corner, 12.5 nA/us, fast elsewhere. A transient: the DC sweep of this macro
# needs hundreds of Newton iterations a point.
CMP_BAND = (0.5e-6, 1.9e-6)
CMP_OUT = 2.4e-6
CMP_T_SLOW = 112e-6
CMP_T_FAST = 1e-6
CMP_T_HOLD = 0.3e-6
CMP_T_REST = 0.5e-6
CMP_T_MAX = 100e-9   # largest time step of the sweep: 1.25 nA of output current in the band


class FitError(MeasureError):
    """A fit that cannot give a parameter: missing, garbled or out-of-range data."""


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# --- fits (pure functions of measured data; tests/test_fit.py) ---------------------------

def _checked(*arrays, least=3):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.ndim != 1 or a.size < least:
            raise FitError(f"need a vector of at least {least} points, got shape {a.shape}")
        if not np.all(np.isfinite(a)):
            raise FitError("data holds a NaN or infinity")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise FitError("vectors of unequal length")
    return out


def _first_crossing(x, y, level, rising):
    """x where y first passes LEVEL going up (rising) or down, linearly interpolated; None if
    it never does."""
    s = y - level
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    if idx.size == 0:
        return None
    j = idx[0]
    return float(x[j] + (level - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j]))


def gain_knots(vint, gain_db, n=N_KNOTS, step_db=KNOT_DB):
    """VG[k], the VINT where the gain first falls 5k dB below its floor (its largest value over
    the sweep, the unity-gain floor), k = 0 .. n-1; and the floor gain (dB).

    VG[0] is the corner of the first segment's law: the line through the -5 and -10 dB knots
    (dB against VINT) extrapolated to the floor. FitError unless VINT rises through the sweep,
    the gain falls below the last knot and the measured gain at VG[0] is within 1 dB of the
    floor.
    """
    v, g = _checked(vint, gain_db, least=10)
    if np.any(np.diff(v) <= 0):
        raise FitError("VINT does not rise through the sweep")
    floor = float(np.max(g))
    rel = g - floor
    knots = []
    for k in range(1, n):
        x = _first_crossing(v, rel, -step_db * k, rising=False)
        if x is None:
            raise FitError(f"the gain never falls {step_db * k:g} dB below its floor "
                           f"(least {rel.min():+.2f} dB at VINT = {v[-1]:.3f} V)")
        knots.append(x)
    # VG[0]: the first segment's exponential law (the line through -5 and -10 dB in dB
    # against VINT) extrapolated to the floor; the measured gain there must lie within 1 dB
    # of the floor (a soft corner, not a law that leaves the floor elsewhere)
    vg0 = knots[0] - (knots[1] - knots[0])
    if vg0 < v[0] or float(np.interp(vg0, v, rel)) < -1.0:
        raise FitError(f"the gain law's first segment extrapolates to the floor at {vg0:.3f} V, "
                       f"where the gain is {float(np.interp(vg0, v, rel)):+.2f} dB re the floor")
    vg = np.array([vg0] + knots)
    if np.any(np.diff(vg) <= 0):
        raise FitError(f"knots do not rise: {vg}")
    return vg, floor


def sweep_taken(vint, gain_db, n):
    """The first N points of the gain sweep's vectors (the sweep stops early and leaves the
    rest of its vectors at zero). FitError unless N is a whole count from 10 to their length."""
    if not (math.isfinite(n) and n == int(n) and 10 <= n <= min(len(vint), len(gain_db))):
        raise FitError(f"the gain sweep reports {n} points of {len(vint)}")
    n = int(n)
    return np.asarray(vint)[:n], np.asarray(gain_db)[:n]


def local_vs(vg, step_db=KNOT_DB):
    """The local V_S of each segment between knots: (VG[k+1] - VG[k]) / (5 dB in nepers)."""
    vg = np.asarray(vg, dtype=float)
    return np.diff(vg) / (step_db * NP_PER_DB)


SS_WINDOW = (0.05, 0.13)  # the proportional part's line: regression on this share of I_att
ST_WINDOW = (0.40, 0.80)  # the steep part's line


def _line_through(x, y, lo, hi, what):
    """Slope and zero crossing of the regression line of y on x over lo <= y <= hi."""
    m = (y >= lo) & (y <= hi)
    if np.count_nonzero(m) < 5:
        raise FitError(f"{what} holds {np.count_nonzero(m)} points")
    a, b = np.polyfit(x[m], y[m], 1)
    if not a > 0:
        raise FitError(f"{what} does not rise")
    return float(a), float(-b / a)


def comparator_fit(io, iatt, ss=SS_WINDOW, st=ST_WINDOW):
    """The comparator's law from a static sweep: Ix = min(I_att, max(0, A (|i| - K),
    A_S (|i| - K_S))) on each polarity, a proportional part from the threshold K and a steep
    part, capped.

    io: output current (rising through the sweep, negative to positive), iatt: attack current
    into VINT (zero-signal value removed). Returns dict k_p, a_p, ks_p, as_p and the same with
    _n (K in A as magnitudes), i_att, and ac_p, ac_n (the slope from 10 % to 90 % of I_att,
    as benches/comparator.sp takes it). I_ATT is the mean of the two saturated ends; on each
    polarity the lines are the regressions of the curve on the shares SS and ST of its own
    saturated value. FitError when an end is not saturated, a line has too few points, the
    steep line is not the steeper or the two lines meet outside the gap between the shares.
    """
    io, ia = _checked(io, iatt, least=20)
    if np.any(np.diff(io) <= 0):
        raise FitError("the output current does not rise through the sweep")
    if not (io[0] < 0 < io[-1]):
        raise FitError("the sweep does not take the output current through zero")
    out = {}
    halves = []  # each polarity's half sweep: |io| rising, with its attack current
    for sign, tag in ((1.0, "p"), (-1.0, "n")):
        half = io * sign > 0
        x = np.abs(io[half])
        order = np.argsort(x)
        halves.append((tag, x[order], ia[half][order]))
    ends = [y[-1] for _, _, y in halves]
    i_att = float(np.mean(ends))
    if i_att <= 0:
        raise FitError(f"no attack current (saturated value {i_att:.3g} A)")
    if abs(ends[0] - ends[1]) > 0.2 * i_att:
        raise FitError(f"the two polarities saturate at {ends[0]:.3g} and {ends[1]:.3g} A")
    for tag, x, y in halves:
        top = y[-1]
        # saturated: the last tenth of the half sweep holds within 5 % of its end
        tail = y[x >= 0.9 * x[-1]]
        if np.ptp(tail) > 0.05 * abs(top):
            raise FitError(f"the {tag} polarity's attack current is not saturated at the sweep's end")
        # last rising passes of 10 % and 90 %: the comparator bench's slope
        p = []
        for frac in (0.1, 0.9):
            s = y - frac * top
            idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
            if idx.size == 0:
                raise FitError(f"the {tag} polarity's attack current never reaches "
                               f"{frac:.0%} of its saturated value")
            j = idx[-1]
            p.append(x[j] + (frac * top - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j]))
        if not p[1] > p[0]:
            raise FitError(f"the {tag} polarity's 90 % point lies below its 10 % point")
        a, k = _line_through(x, y, ss[0] * top, ss[1] * top, f"the {tag} polarity's "
                             f"proportional part")
        a_s, k_s = _line_through(x, y, st[0] * top, st[1] * top, f"the {tag} polarity's "
                                 f"steep part")
        if not a_s > a:
            raise FitError(f"the {tag} polarity's steep part ({a_s:.2f}) is not steeper than "
                           f"its proportional part ({a:.2f})")
        level = a * a_s * (k_s - k) / (a_s - a)  # attack current where the two lines meet
        if not ss[1] * top <= level <= st[0] * top:
            raise FitError(f"the {tag} polarity's two parts meet at {level * 1e9:.0f} nA, "
                           f"outside {ss[1]:.0%} .. {st[0]:.0%} of its saturated value")
        out.update({f"k_{tag}": k, f"a_{tag}": a, f"ks_{tag}": k_s, f"as_{tag}": a_s,
                    f"ac_{tag}": float(0.8 * top / (p[1] - p[0]))})
    out["i_att"] = i_att
    return out


def sweep_waypoints(band=CMP_BAND, top=CMP_OUT, t_slow=CMP_T_SLOW, t_fast=CMP_T_FAST,
                    t_hold=CMP_T_HOLD, t_rest=CMP_T_REST):
    """The comparator's swept output current: times, levels (A) and its four passes as
    (start, end, polarity, rising): for each polarity, fast from zero to the band, slowly
    through it, fast to TOP, a hold, and back the same way."""
    lo, hi = band
    if not 0 < lo < hi < top:
        raise FitError(f"sweep band {lo:g} .. {hi:g} A against the end {top:g} A")
    t, u = [0.0, t_rest], [0.0, 0.0]
    passes = []
    for sign in (1.0, -1.0):
        for rising in (True, False):
            steps = ((lo, t_fast), (hi, t_slow), (top, t_fast)) if rising else \
                ((hi, t_fast), (lo, t_slow), (0.0, t_fast))
            t0 = t[-1]
            for level, dt in steps:
                t.append(t[-1] + dt)
                u.append(sign * level)
            passes.append((t0, t[-1], sign, rising))
            t.append(t[-1] + t_hold)
            u.append(u[-1])
    return np.array(t), np.array(u), passes


def static_curve(t, io, iatt, passes):
    """The comparator's static curve from a swept transient: for each polarity the attack
    current against |output current| on its rising and falling passes, averaged on the points
    of both (the lag of the attack current then cancels to first order). Returns the output
    current (rising, negative to positive) and the attack current. FitError when a pass is
    missing or holds too few points."""
    t, io, ia = _checked(t, io, iatt, least=20)
    if np.any(np.diff(t) < 0):
        raise FitError("the sweep's time does not rise")
    halves = {}
    for sign, tag in ((1.0, "positive"), (-1.0, "negative")):
        curves = []
        for t0, t1, s, rising in passes:
            if s != sign:
                continue
            m = (t >= t0) & (t <= t1)
            x, y = sign * io[m], ia[m]
            order = np.argsort(x, kind="stable")
            x, y = x[order], y[order]
            keep = np.concatenate(([True], np.diff(x) > 0)) & (x > 0)
            if np.count_nonzero(keep) < 20:
                raise FitError(f"the {tag} {'rising' if rising else 'falling'} pass holds "
                               f"{np.count_nonzero(keep)} points")
            curves.append((x[keep], y[keep]))
        if len(curves) != 2:
            raise FitError(f"the {tag} polarity has {len(curves)} passes, want 2")
        lo = max(c[0][0] for c in curves)
        hi = min(c[0][-1] for c in curves)
        grid = np.union1d(curves[0][0], curves[1][0])
        grid = grid[(grid >= lo) & (grid <= hi)]
        halves[sign] = (grid, 0.5 * sum(np.interp(grid, x, y) for x, y in curves))
    (xp, yp), (xn, yn) = halves[1.0], halves[-1.0]
    return np.concatenate((-xn[::-1], xp)), np.concatenate((yn[::-1], yp))


def band_check(c, band=CMP_BAND):
    """FitError unless both polarities' law rises from its threshold K to its top (where the
    steep line reaches I_att) inside the slow band of the sweep (outside it the lag of the
    fast part would bias the lines)."""
    lo, hi = band
    for tag in ("p", "n"):
        start, top = c[f"k_{tag}"], c[f"ks_{tag}"] + c["i_att"] / c[f"as_{tag}"]
        if not lo <= start < top <= hi:
            raise FitError(f"the {tag} polarity's attack rises from {start * 1e6:.3f} to "
                           f"{top * 1e6:.3f} uA, outside the sweep's slow band "
                           f"{lo * 1e6:.2f} .. {hi * 1e6:.2f} uA")


def hold_time(t, iatt, fire, i_att, v_high, t_from=0.0, share=0.01):
    """FIRE's hold: from the attack current's last fall through SHARE of I_att after T_FROM
    (where the copy into the flag's node turns to discharge it) to FIRE's first fall through
    V_HIGH/2 after that. FitError when FIRE is not high at T_FROM or never falls."""
    t, ia, fi = _checked(t, iatt, fire)
    m = t >= t_from
    t, ia, fi = t[m], ia[m], fi[m]
    if t.size < 3 or fi[0] < v_high / 2:
        raise FitError("FIRE is not high at the end of the last attack")
    s = ia - share * i_att
    idx = np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    if idx.size == 0:
        raise FitError("the attack current never falls after the last step")
    j = idx[-1]
    t_a = float(t[j] + s[j] * (t[j + 1] - t[j]) / (s[j] - s[j + 1]))
    m = t >= t_a
    t_f = _first_crossing(t[m], fi[m], v_high / 2, rising=False)
    if t_f is None:
        raise FitError("FIRE never falls after the last attack")
    return t_f - t_a


def _edge_delay(t, io, iatt, k, i_att, sign, t_from, rising):
    """From the output current (times SIGN) first passing K after T_FROM, rising or falling,
    to the attack current first passing I_ATT/2 the same way after that."""
    t, io, ia = _checked(t, io, iatt)
    m = t >= t_from
    t, io, ia = t[m], io[m], ia[m]
    if t.size < 3:
        raise FitError("no samples after the step")
    t_c = _first_crossing(t, sign * io, k, rising=rising)
    if t_c is None:
        raise FitError(f"the output never {'crosses' if rising else 'falls through'} the "
                       f"threshold {k:.3g} A after {t_from:.3g} s")
    m = t >= t_c
    t_h = _first_crossing(t[m], ia[m], 0.5 * i_att, rising=rising)
    if t_h is None:
        raise FitError("the attack current never " +
                       ("reaches half its saturated value" if rising
                        else "falls through half its saturated value"))
    return t_h - t_c


def threshold_delay(t, io, iatt, k, i_att, sign=1.0, t_from=0.0):
    """Delay of the attack current: from the output current (times SIGN) first rising through
    the threshold K after T_FROM to the attack current first rising through I_ATT/2 after
    that. FitError when either crossing is missing."""
    return _edge_delay(t, io, iatt, k, i_att, sign, t_from, rising=True)


def release_delay(t, io, iatt, k, i_att, sign=1.0, t_from=0.0):
    """Delay of the attack current's end: from the output current (times SIGN) first falling
    through the threshold K after T_FROM to the attack current first falling through I_ATT/2
    after that. FitError when either crossing is missing."""
    return _edge_delay(t, io, iatt, k, i_att, sign, t_from, rising=False)


def cm_loop(t, x, i_o, w_cm):
    """The gain cell's output sides under its common-mode loop, as in model/trokel_agc.sv:
    standing current S = max(0, u), sides max(0, S +- x), and the loop's state u integrating
    W_CM (I_O - their mean) from u = I_O. Returns the differential output and the mean."""
    u = i_o
    io = np.empty_like(t)
    cm = np.empty_like(t)
    for j in range(t.size):
        s = max(u, 0.0)
        p, n = max(s + x[j], 0.0), max(s - x[j], 0.0)
        io[j], cm[j] = 0.5 * (p - n), 0.5 * (p + n)
        if j + 1 < t.size:
            u += w_cm * (t[j + 1] - t[j]) * (i_o - cm[j])
    return io, cm


def cm_loop_fit(t, io, icm, x, i_o, w_range=(1e5, 1e9)):
    """W_CM (1/s), the rate of the gain cell's common-mode loop, from an overload step: the
    least-squares match of cm_loop to the measured differential output IO and mean ICM (both
    less nothing, in A) under the output-referred input X(t). FitError unless the record
    shows the overload (the mean leaves I_O by more than a fifth) and the best rate lies
    inside W_RANGE."""
    t, io, icm, x = _checked(t, io, icm, x, least=20)
    if np.any(np.diff(t) <= 0):
        raise FitError("the overload record's time does not rise")
    if not np.max(np.abs(icm - i_o)) > 0.2 * i_o:
        raise FitError("the overload step does not move the output's common mode")
    grid = np.linspace(20 * t[-1] / t.size, t[-1], 2000)
    grid = np.union1d(grid, t[np.flatnonzero(np.abs(np.diff(x)) > 0.1 * i_o)])
    grid = grid[grid >= t[0]]
    xs, ios, cms = (np.interp(grid, t, v) for v in (x, io, icm))

    def cost(lw):
        mi, mc = cm_loop(grid, xs, i_o, 10 ** lw)
        return float(np.sum((mi - ios) ** 2 + (mc - cms) ** 2))

    lws = np.linspace(math.log10(w_range[0]), math.log10(w_range[1]), 81)
    costs = [cost(lw) for lw in lws]
    j = int(np.argmin(costs))
    if j in (0, lws.size - 1):
        raise FitError(f"the CM loop's rate lies at the edge of its range ({10 ** lws[j]:.3g}/s)")
    lo, hi = lws[j - 1], lws[j + 1]
    for _ in range(30):
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if cost(m1) < cost(m2):
            hi = m2
        else:
            lo = m1
    return float(10 ** (0.5 * (lo + hi)))


def preset_fit(t, vint, t_on, t_end, v_rail):
    """V_P, VINT at T_END (the end of PRESET), and T_PRE, the time from T_ON until VINT is
    63.2 % of the way from V_RAIL to V_P."""
    t, v = _checked(t, vint)
    if not (t[0] <= t_on < t_end <= t[-1]):
        raise FitError("the preset record does not span the preset window")
    v_p = float(np.interp(t_end, t, v))
    if not 0.0 < v_p < v_rail:
        raise FitError(f"VINT at the end of the preset is {v_p:.3f} V")
    level = v_rail - (1.0 - math.exp(-1.0)) * (v_rail - v_p)
    m = t >= t_on
    t_x = _first_crossing(t[m], v[m], level, rising=False)
    if t_x is None:
        raise FitError("VINT never falls toward the preset level")
    return v_p, max(t_x - t_on, 1e-9)


def attack_time(t, y, t_event, bench="attack"):
    """The measure package's settling time (measure/settle.py) of record y, seconds."""
    e = envelope_after(np.asarray(t), np.asarray(y), t_event, F_TONE, KNEE)
    return settle(e, t_event, MIN_STEP_DB[bench]).t


def time_or_refusal(t, y, t_event, bench, what):
    """attack_time, or None when the settle measure refuses the record (its reason goes to
    stderr, as the measure package does with a refused figure); a fit's error still raises."""
    try:
        return attack_time(t, y, t_event, bench)
    except FitError:
        raise
    except MeasureError as exc:
        note(f"no time for {what}: {exc}")
        return None


def read_record(path):
    """The model's record (t i_out vint); FitError when missing, garbled or too short."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no model record {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise FitError(f"garbled model record {path}: {exc}") from None
    if d.shape[1] != 3 or d.shape[0] < 100:
        raise FitError(f"model record {path} has shape {d.shape}, want (>= 100, 3)")
    if not np.all(np.isfinite(d)) or np.any(np.diff(d[:, 0]) <= 0):
        raise FitError(f"model record {path} holds a NaN or a non-rising time")
    return d[:, 0], d[:, 1], d[:, 2]


# --- SPICE text -------------------------------------------------------------------------

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9}


def spice_number(text, params=None):
    """A SPICE number (suffixes f p n u m k meg g, trailing units ignored) or {name}."""
    s = text.strip().lower()
    if s.startswith("{") and s.endswith("}"):
        name = s[1:-1].strip()
        if params is None or name not in params:
            raise FitError(f"unknown parameter {text}")
        return float(params[name])
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", s)
    if not m:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def deck_pwl(text, source, params=None):
    """(times, values) of the PWL of the voltage source SOURCE in a deck's text."""
    pat = re.compile(rf"^\s*{re.escape(source)}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", re.I | re.M)
    m = pat.search(text)
    if not m:
        raise FitError(f"no PWL source {source} in the deck")
    vals = [spice_number(x, params) for x in m.group(1).split()]
    if len(vals) < 2 or len(vals) % 2:
        raise FitError(f"PWL of {source} has {len(vals)} numbers")
    t, v = np.array(vals[0::2]), np.array(vals[1::2])
    if np.any(np.diff(t) <= 0):
        raise FitError(f"PWL of {source} does not rise in time")
    return t, v


def deck_tran_stop(text):
    m = re.search(r"^\s*tran\s+(\S+)\s+(\S+)", text, re.I | re.M)
    if not m:
        raise FitError("no tran line in the deck")
    return spice_number(m.group(2))


def bench_setup(name):
    """Deck path and --t-event of a bench of signoff/trokel.toml."""
    cfg = tomllib.loads((ROOT / "signoff" / "trokel.toml").read_text())
    for b in cfg.get("bench", []):
        if b.get("name") == name:
            m = re.search(r"--t-event\s+(\S+)", b.get("post", ""))
            if not m or "deck" not in b:
                raise FitError(f"bench {name} has no deck or no --t-event")
            return ROOT / b["deck"], float(m.group(1))
    raise FitError(f"no bench {name} in signoff/trokel.toml")


def stimulus(bench, vdd):
    """The stimulus of an attack-like bench as the model's runner reads it: stop time, tone,
    amplitude PWL (A) and the sequencer's four outputs (0..1) from benches/lib/start.sp."""
    deck, t_event = bench_setup(bench)
    text = deck.read_text()
    start = (ROOT / "benches" / "lib" / "start.sp").read_text()
    params = {"vdd": vdd}
    waves = {"amp": deck_pwl(text, "VAMP")}
    for name, src in (("enb", "VENB"), ("enl", "VENL"), ("pre", "VPRE"), ("bst", "VBST")):
        t, v = deck_pwl(start, src, params)
        waves[name] = (t, v / vdd)
    return deck_tran_stop(text), t_event, waves


def stim_text(t_stop, waves, f=F_TONE):
    lines = [f"stop {t_stop:.9e}", f"freq {f:.9e}"]
    for name, (t, v) in waves.items():
        pts = " ".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, v))
        lines.append(f"pwl {name} {len(t)} {pts}")
    return "\n".join(lines) + "\n"


# --- decks ------------------------------------------------------------------------------

# the integrator's FIRE input is cut from the comparator's output in every block run and
# driven by the bench, so that the release does not switch while an attack is measured
CUTS = (("xint", "FIRE"),)


def open_macro(cuts=CUTS):
    """spice/trokel_agc.sp as trokel_agc_vint: the same macro with VINT a port, and for each
    (instance, net) of CUTS the instance's pin on that net cut from it and brought out as
    the port <net>_IN (the net itself stays, driven by its own block)."""
    text = (ROOT / "spice" / "trokel_agc.sp").read_text()
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    out = []
    found = set()
    for ln in body:
        if ln.lower().startswith(".subckt trokel_agc "):
            ln = " ".join([ln.replace("trokel_agc", "trokel_agc_vint", 1), "VINT",
                           *(f"{net}_IN" for _, net in cuts)])
        elif ln.lower().startswith(".ends"):
            ln = ".ends trokel_agc_vint"
        else:
            words = ln.split()
            for inst, net in cuts:
                if words[0].lower() == inst.lower():
                    hits = [j for j, w in enumerate(words) if w.upper() == net.upper()]
                    if len(hits) == 1:
                        words[hits[0]] = f"{net}_IN"
                        found.add((inst, net))
                    ln = " ".join(words)
        out.append(ln)
    if not out or not out[0].startswith(".subckt trokel_agc_vint") or \
            out[-1] != ".ends trokel_agc_vint":
        raise FitError("spice/trokel_agc.sp: no subcircuit trokel_agc found")
    missing = [f"{net} of {inst}" for inst, net in cuts if (inst, net) not in found]
    if missing:
        raise FitError(f"spice/trokel_agc.sp: no single pin {', '.join(missing)} in the macro")
    return "\n".join(out)


class Env:
    def __init__(self):
        need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise FitError(f"run by signoff (missing {', '.join(miss)})")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise FitError(f"no file {p}")

    def preamble(self, title):
        return (f"* {title}\n.include {self.header}\n.option scale=1e-6\n"
                f".include {self.netlist}\n")


def open_bench(env, extra="", vint_ac=0, cuts=CUTS):
    """The open macro on the harness's supplies, references, mixer (its 100 kOhm DC-coupled
    for the whole run, tdc = 1 s) and filter; enables on, PRESET and BOOST off; VINT from
    the source VINT and each cut pin <net>_IN from its own source V<net>_IN (0 V); the
    comparator's DC reference held."""
    vdd = env.vdd
    forced = "".join(f"V{net}_IN {net.lower()}_in 0 0\n" for _, net in cuts)
    ports = " ".join(["vint", *(f"{net.lower()}_in" for _, net in cuts)])
    return f"""{inline(ROOT / "benches" / "lib" / "fixtures.sp")}
{open_macro(cuts)}
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDDF vddf 0 {vdd}
VMIX vmix 0 0.6
xr rbc rbt rbk vddb trokel_refs
VPBC rbc ibc 0
VPBT rbt ibt 0
VPBK rbk iknee 0
VAMP amp 0 0
xmix inp inn amp vmix trokel_mixer tdc=1
xf outp outn vddf trokel_filter
VENB enb 0 {vdd}
VENL enl 0 {vdd}
VPRE pre 0 0
VBST bst 0 0
VINT vint 0 0.6 ac {vint_ac}
{forced}xdut vddm 0 inp inn outp outn ibc ibt iknee enb enl pre bst {ports} trokel_agc_vint
VFD xdut.xcmp.vd xdut.xcmp.vr 0
{extra}"""


def deck_gain(env):
    v0, v1 = VINT_FROM, env.vdd - 0.15
    n = int(round((v1 - v0) / VINT_STEP)) + 1
    return env.preamble("gain law: gain at 100 kHz against VINT, I_O on the floor") + \
        open_bench(env, "IAC inn inp 0 ac 1\n") + f"""
.control
set num_threads=1
alter VINT dc = {v0}
op
let io_floor = (i(v.xf.vsp) + i(v.xf.vsn))/2
echo "FIT io_floor $&io_floor"
setplot const
let n = {n}
let vv = vector(n)
let gg = vector(n)
let gmax = -1000
let k = 0
while k < n
  let vk = {v0} + k*{VINT_STEP}
  alter VINT dc = vk
  ac lin 1 100k 100k
  let gk = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2))
  let vv[k] = vk
  let gg[k] = gk
  let k = k + 1
  if gk > gmax
    let gmax = gk
  end
  if gk < gmax - {GAIN_STOP_DB}
    break
  end
end
echo "FIT n_gain $&k"
setplot const
write gain.raw vv gg
.endc
.end
"""


# release cases of the integrator: name, and the bench sources set for it (volts, or "vdd");
# the boost is taken with FIRE high, so that the BOOST switches alone bring its units in
RELEASE_CASES = (("i_slow", {"VFIRE_IN": "vdd"}), ("i_fast", {}),
                 ("i_boost", {"VBST": "vdd", "VFIRE_IN": "vdd"}))


def deck_release(env, vint, v_floor, cases=RELEASE_CASES, cuts=CUTS):
    """The integrator's currents out of VINT, held at VINT (off the floor), one operating point
    a case (name, {source: level}); the sources V<net>_IN drive the pins cut by CUTS. Then
    the hold current into VINT at V_FLOOR (on the floor) and C_INT from the admittance of VINT
    at 100 kHz. Echoes FIT <name> for each case, floor_mid (FLOOR in the first case), i_hold,
    floor_low (FLOOR at V_FLOOR) and c_int."""
    lines = [f"alter VINT dc = {vint:.6f}"]
    for name, pins in cases:
        levels = {src: env.vdd if lvl == "vdd" else float(lvl) for src, lvl in pins.items()}
        lines += [f"alter {src} dc = {lvl}" for src, lvl in levels.items()]
        lines += ["op", f"let {name} = -i(vint)", f'echo "FIT {name} $&{name}"']
        if name == cases[0][0]:
            lines += ["let flo = v(xdut.floor)", 'echo "FIT floor_mid $&flo"']
        lines += [f"alter {src} dc = 0" for src in levels]
    lines += [f"alter VINT dc = {v_floor:.6f}", "op", "let i_hold = i(vint)",
              'echo "FIT i_hold $&i_hold"', "let flo = v(xdut.floor)",
              'echo "FIT floor_low $&flo"', f"alter VINT dc = {vint:.6f}"]
    body = "\n".join(lines)
    return env.preamble("integrator: release currents and C_INT at VINT") + \
        open_bench(env, vint_ac=1, cuts=cuts) + f"""
.control
set num_threads=1
{body}
ac lin 1 100k 100k
let cint = -imag(i(vint))/(2*pi*100e3)
echo "FIT c_int $&cint"
.endc
.end
"""


GC_DB = (0.0, -20.0, -25.0, -30.0)  # gains re the floor of the comparator's sweeps (the model's GC_DB)
GC_KNOT = (None, 4, 5, 6)           # their VINT: below VG[0] (on the floor), VG[4], VG[5], VG[6]


def pwl_text(t, v):
    return " ".join(f"{a:.9e} {b:.6e}" for a, b in zip(t, v))


def deck_blocks(env, vcmp, g_floor_db):
    """The comparator's swept transients at the VINT of each gain of GC_DB re the floor
    (vcmp), each to +-CMP_OUT at the output; the delay steps on the floor (vcmp[0]). Bench
    sources scale the sweep (in output current) by the inverse gain and switch the steps."""
    t1, t2, t3, t4 = STEP_TIMES
    ts, us, _ = sweep_waypoints()
    sources = f"""VSW usw 0 pwl({pwl_text(ts, us)})
VGSW gsw 0 0
BSW inn inp I=v(usw)*v(gsw)
VST ust 0 pwl(0 0 {t1} 0 {t1 + 1e-9} {STEP_OUT} {t2} {STEP_OUT} {t2 + 1e-9} 0 {t3} 0 {t3 + 1e-9} {-STEP_OUT} {t4} {-STEP_OUT} {t4 + 1e-9} 0)
VGST gst 0 0
BST inn inp I=v(ust)*v(gst)
"""
    sweeps = []
    for n, (v, g_db) in enumerate(zip(vcmp, GC_DB)):
        scale = 1.0 / 10 ** ((g_floor_db + g_db) / 20)
        sweeps.append(f"""alter VINT dc = {v:.6f}
alter VGSW dc = {scale:.6e}
tran 10n {ts[-1]:.6e} 0 {CMP_T_MAX:.3e}
let io = (i(v.xf.vsp) - i(v.xf.vsn))/2
let iatt = i(vint)
write cmp{n}.raw io iatt""")
    sweeps = "\n".join(sweeps)
    return env.preamble("comparator sweeps and delay") + open_bench(env, sources) + f"""
.control
set num_threads=1
alter VINT dc = {vcmp[0]}
op
let flo = v(xdut.floor)
echo "FIT floor_low $&flo"
{sweeps}
alter VGSW dc = 0
alter VGST dc = 1
alter VINT dc = {vcmp[0]}
tran 1n {t4 + STEP_TAIL:.3e} 0 5n
let io = (i(v.xf.vsp) - i(v.xf.vsn))/2
let iatt = i(vint)
let fire = v(xdut.fire)
write step.raw io iatt fire
.endc
.end
"""


def deck_cm(env, vint, step):
    """The overload step of the gain cell's CM loop: VINT held at VINT, an input current step
    of STEP (A) between the first two CM_TIMES, the differential output and the sides' mean
    recorded to the last."""
    t1, t2, t3 = CM_TIMES
    # a B source's pwl runs on along its last segment, so the zero is held by a last point
    src = f"BCM inn inp I=pwl(time, 0, 0, {t1}, 0, {t1 + 1e-9}, {step:.6e}, {t2}, {step:.6e}, " \
          f"{t2 + 1e-9}, 0, {2 * t3}, 0)\n"
    # Gear integration: with the trapezoidal rule the transient stalled at ss_hot within its
    # first 50 ns, the circuit static there; Gear runs it in 17 s (doc/failures.md)
    return env.preamble("gain cell: CM loop after an overload step") + open_bench(env, src) + f"""
.option method=gear
.control
set num_threads=1
alter VINT dc = {vint:.6f}
tran 1n {t3:.3e} 0 2n
let io = (i(v.xf.vsp) - i(v.xf.vsn))/2
let icm = (i(v.xf.vsp) + i(v.xf.vsn))/2
write cm.raw io icm
.endc
.end
"""


def inline(path, skip=("cells.sp",)):
    """The text of a project deck or library with its .include lines of project files
    replaced by their own text, recursively (they name paths from the project's root);
    includes whose name ends with one of SKIP are dropped."""
    out = []
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", ln, re.I)
        if m:
            name = m.group(1).strip("'\"")
            if name.endswith(skip):
                continue
            if not Path(name).is_absolute():
                out.append(f"* --- {name}\n" + inline(ROOT / name, skip))
                continue
        out.append(ln)
    return "\n".join(out)


def deck_preset(env):
    return env.preamble("preset: VINT on the wake-up order with no tone") + f"""
{inline(ROOT / "benches" / "lib" / "harness.sp")}
{inline(ROOT / "benches" / "lib" / "start.sp")}
{inline(ROOT / "spice" / "trokel_agc.sp")}
VAMP amp 0 0
.save v(xdut.vint)
.control
set num_threads=1
tran 2n 1.5u
let vint = v(xdut.vint)
write preset.raw vint
.endc
.end
"""


def deck_from_bench(env, deck):
    """A bench deck on the header and netlist that signoff supplies: its title, models, vdd,
    scale and cell includes dropped, the macro's top level and the bench's own includes
    inlined."""
    keep = []
    for ln in inline(deck).splitlines()[1:]:
        low = ln.strip().lower()
        if low.startswith((".lib", ".param vdd", ".option scale")):
            continue
        keep.append(ln)
    return env.preamble(f"transistors: {deck.name}") + \
        inline(ROOT / "spice" / "trokel_agc.sp") + "\n" + "\n".join(keep) + "\n"


# --- running ----------------------------------------------------------------------------

_ERR = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                  r"no such vector|singular matrix|unknown subckt|could not find",
                  re.I | re.M)


def ngspice(env, name, text, outputs):
    """Write DECK name.sp into the run's folder, run ngspice -b on it, return its log.
    FitError on a non-zero exit, an error in the log, or a missing output."""
    deck = env.dir / f"{name}.sp"
    deck.write_text(text)
    for o in outputs:
        (env.dir / o).unlink(missing_ok=True)
    note(f"ngspice {deck.name}")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=env.dir, capture_output=True,
                       text=True)
    log = r.stdout + r.stderr
    (env.dir / f"{name}.log").write_text(log)
    bad = _ERR.search(log)
    if r.returncode != 0 or bad:
        raise FitError(f"ngspice {deck.name} failed (exit {r.returncode}"
                       f"{', ' + bad.group(0).strip() if bad else ''}); see {name}.log")
    for o in outputs:
        if not (env.dir / o).is_file():
            raise FitError(f"ngspice {deck.name} wrote no {o}")
    return log


def log_values(log, names):
    vals = {}
    for m in re.finditer(r"^FIT\s+(\w+)\s+(\S+)\s*$", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            raise FitError(f"garbled value {m.group(0)!r}") from None
    miss = [n for n in names if n not in vals or not math.isfinite(vals[n])]
    if miss:
        raise FitError(f"no value for {', '.join(miss)} in the log")
    return vals


def raw_vectors(path, *names):
    plot = read_raw(path)[0]
    return [np.real(plot.vector(n)) for n in names]


# --- model ------------------------------------------------------------------------------

PARAM_ORDER = ("VG", "G_F", "I_O", "W_CM", "K_P", "K_N", "A_P", "A_N", "KS_P", "KS_N", "AS_P",
               "AS_N", "I_ATT", "T_D", "T_DF", "T_HOLD", "C_INT", "I_SLOW", "I_FAST", "I_BOOST",
               "I_HOLD", "V_P", "T_PRE", "V_RAIL")


def params_svh(p, corner):
    items = []
    for k in PARAM_ORDER:
        v = p[k]
        if k == "VG":
            items.append(".VG('{" + ", ".join(f"{x:.6f}" for x in v) + "})")
        elif np.ndim(v):
            items.append(f".{k}('{{" + ", ".join(f"{x:.6e}" for x in v) + "})")
        else:
            items.append(f".{k}({v:.6e})")
    return (f"// model parameters fitted at corner {corner} by model/fit.py\n"
            "`define TROKEL_AGC_PARAMS \\\n    " + ", \\\n    ".join(items) + "\n")


def build_model(out_dir, params_dir=None):
    """Verilator build of model/tb_model.sv and model/trokel_agc.sv into OUT_DIR; with
    PARAMS_DIR, the parameters of its model_params.svh. Returns the binary."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "tb_model",
           "-Mdir", str(out_dir), "-o", "tb_model"]
    if params_dir is not None:
        cmd += ["-DTROKEL_FIT", f"-I{params_dir}"]
    cmd += [str(ROOT / "model" / "tb_model.sv"), str(ROOT / "model" / "trokel_agc.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (out_dir / "build.log").write_text(r.stdout + r.stderr)
    exe = out_dir / "tb_model"
    if r.returncode != 0 or not exe.is_file():
        raise FitError(f"Verilator build failed; see {out_dir / 'build.log'}:\n"
                       + (r.stdout + r.stderr)[-2000:])
    return exe


def run_model(exe, stim, out):
    Path(out).unlink(missing_ok=True)
    r = subprocess.run([str(exe), f"+stim={stim}", f"+out={out}", "+verilator+quiet"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise FitError(f"model run failed: {(r.stdout + r.stderr)[-1000:]}")
    return read_record(out)


# --- the whole fit ----------------------------------------------------------------------

def release_check(p):
    """FitError unless I_SLOW and I_FAST are 10 nA to 20 uA, I_BOOST above both and below
    20 uA, and C_INT 1-100 pF. The order of I_SLOW and I_FAST is the circuit's to show, not
    the fit's to assume: the model takes them as measured."""
    low = min(p["I_SLOW"], p["I_FAST"])
    high = max(p["I_SLOW"], p["I_FAST"])
    if not (10e-9 < low and high < p["I_BOOST"] < 20e-6 and 1e-12 < p["C_INT"] < 1e-10):
        raise FitError(f"I_SLOW {p['I_SLOW']:.3g} A, I_FAST {p['I_FAST']:.3g} A, I_BOOST "
                       f"{p['I_BOOST']:.3g} A, C_INT {p['C_INT']:.3g} F out of order or range")


def integrator_fit(env, vint, v_floor, cases=RELEASE_CASES, cuts=CUTS):
    """I_SLOW (FIRE high), I_FAST (FIRE low), I_BOOST (BOOST high, the whole current) and
    C_INT from the integrator's run at VINT (off the floor); I_HOLD, the current into VINT
    at V_FLOOR (on the floor)."""
    log = ngspice(env, "fit_release", deck_release(env, vint, v_floor, cases, cuts), [])
    v = log_values(log, [name for name, _ in cases] +
                   ["c_int", "floor_mid", "i_hold", "floor_low"])
    if v["floor_mid"] > env.vdd / 2:
        raise FitError(f"FLOOR reads {v['floor_mid']:.2f} V at {vint:.3f} V, off the floor")
    if v["floor_low"] < env.vdd / 2:
        raise FitError(f"FLOOR reads {v['floor_low']:.2f} V at {v_floor:.3f} V, on the floor")
    p = {"I_SLOW": v["i_slow"], "I_FAST": v["i_fast"], "I_BOOST": v["i_boost"],
         "I_HOLD": v["i_hold"], "C_INT": v["c_int"]}
    release_check(p)
    # either sign is taken as measured: a release path left on at the floor outweighs the hold
    if not abs(p["I_HOLD"]) < 20e-6:
        raise FitError(f"hold current {p['I_HOLD']:.3g} A at the floor")
    note(f"integrator at {vint:.3f} V: I_slow {p['I_SLOW'] * 1e9:.1f} nA, I_fast "
         f"{p['I_FAST'] * 1e9:.1f} nA, I_boost {p['I_BOOST'] * 1e6:.3f} uA, C_INT "
         f"{p['C_INT'] * 1e12:.2f} pF; I_hold {p['I_HOLD'] * 1e9:.1f} nA on the floor")
    return p


def fit(env):
    p = {"V_RAIL": env.vdd}

    # gain law and I_O
    log = ngspice(env, "fit_gain", deck_gain(env), ["gain.raw"])
    v = log_values(log, ["io_floor", "n_gain"])
    p["I_O"] = v["io_floor"]
    if not 0.5e-6 < p["I_O"] < 20e-6:
        raise FitError(f"standing output current {p['I_O']:.3g} A")
    vint, gdb = raw_vectors(env.dir / "gain.raw", "vv", "gg")
    vg, g_floor = gain_knots(*sweep_taken(vint, gdb, v["n_gain"]))
    p["VG"] = vg
    p["G_F"] = 10 ** (g_floor / 20)
    note(f"gain floor {g_floor:+.2f} dB; VG = {', '.join(f'{x:.4f}' for x in vg)} V; local V_S "
         + ", ".join(f"{x * 1e3:.1f}" for x in local_vs(vg)) + " mV")

    # integrator off the floor, at VG[3], and on it
    vcmp = [vg[0] - 0.1 if k is None else vg[k] for k in GC_KNOT]
    p.update(integrator_fit(env, vg[3], vcmp[0]))

    # the gain cell's CM loop: an overload step of CM_OVER * I_O, output-referred, at VG[2]
    g_cm = p["G_F"] * 10 ** (-KNOT_DB * CM_KNOT / 20)
    step = CM_OVER * p["I_O"] / g_cm
    ngspice(env, "fit_cm", deck_cm(env, vg[CM_KNOT], step), ["cm.raw"])
    plot = read_raw(env.dir / "cm.raw")[0]
    t = np.real(plot.data[:, 0])
    x = np.where((t > CM_TIMES[0]) & (t <= CM_TIMES[1]), CM_OVER * p["I_O"], 0.0)
    p["W_CM"] = cm_loop_fit(t, np.real(plot.vector("io")), np.real(plot.vector("icm")), x,
                            p["I_O"])
    note(f"gain cell's CM loop: rate {p['W_CM']:.3g}/s from a step of {step * 1e6:.1f} uA "
         f"at {vg[CM_KNOT]:.3f} V")

    # comparator at 0, -20, -25 and -30 dB, delay and FIRE's hold
    log = ngspice(env, "fit_blocks", deck_blocks(env, vcmp, g_floor),
                  [f"cmp{n}.raw" for n in range(len(GC_DB))] + ["step.raw"])
    if log_values(log, ["floor_low"])["floor_low"] < env.vdd / 2:
        raise FitError("FLOOR reads low below VG[0]")
    _, _, passes = sweep_waypoints()
    cs = []
    for n, g_db in enumerate(GC_DB):
        plot = read_raw(env.dir / f"cmp{n}.raw")[0]
        io, ia = static_curve(np.real(plot.data[:, 0]), np.real(plot.vector("io")),
                              np.real(plot.vector("iatt")), passes)
        c = comparator_fit(io, ia - float(np.interp(0.0, io, ia)))
        band_check(c)
        cs.append(c)
        note(f"comparator at {g_db:g} dB: K {c['k_p'] * 1e6:.3f}/{c['k_n'] * 1e6:.3f} uA, "
             f"A {c['a_p']:.2f}/{c['a_n']:.2f}, K_S {c['ks_p'] * 1e6:.3f}/"
             f"{c['ks_n'] * 1e6:.3f} uA, A_S {c['as_p']:.2f}/{c['as_n']:.2f}, I_att "
             f"{c['i_att'] * 1e6:.3f} uA; 10-90 % slope {c['ac_p']:.2f}/{c['ac_n']:.2f}")
    for name in ("K_P", "K_N", "A_P", "A_N", "KS_P", "KS_N", "AS_P", "AS_N", "I_ATT"):
        p[name] = np.array([c[name.lower()] for c in cs])
    p["AC_P"], p["AC_N"] = cs[0]["ac_p"], cs[0]["ac_n"]
    c = cs[0]
    plot = read_raw(env.dir / "step.raw")[0]
    t = np.real(plot.data[:, 0])
    ios, ias = np.real(plot.vector("io")), np.real(plot.vector("iatt"))
    ias = ias - float(np.interp(0.9 * STEP_TIMES[0], t, ias))
    d_p = threshold_delay(t, ios, ias, c["k_p"], c["i_att"], 1.0, t_from=STEP_TIMES[0])
    d_n = threshold_delay(t, ios, ias, c["k_n"], c["i_att"], -1.0, t_from=STEP_TIMES[2])
    p["T_D"] = 0.5 * (d_p + d_n)
    f_p = release_delay(t, ios, ias, c["k_p"], c["i_att"], 1.0, t_from=STEP_TIMES[1])
    f_n = release_delay(t, ios, ias, c["k_n"], c["i_att"], -1.0, t_from=STEP_TIMES[3])
    p["T_DF"] = 0.5 * (f_p + f_n)
    p["T_HOLD"] = hold_time(t, ias, np.real(plot.vector("fire")), c["i_att"], env.vdd,
                            t_from=STEP_TIMES[3])
    note(f"comparator delay {d_p * 1e9:.1f}/{d_n * 1e9:.1f} ns on the floor, "
         f"{f_p * 1e9:.1f}/{f_n * 1e9:.1f} ns on the falling side; FIRE holds "
         f"{p['T_HOLD'] * 1e6:.2f} us after the last attack")

    # preset
    ngspice(env, "fit_preset", deck_preset(env), ["preset.raw"])
    t, (vi,) = read_transient(env.dir / "preset.raw", "vint")
    start = (ROOT / "benches" / "lib" / "start.sp").read_text()
    tp, vp = deck_pwl(start, "VPRE", {"vdd": env.vdd})
    on = tp[np.flatnonzero(vp > env.vdd / 2)]
    if on.size == 0:
        raise FitError("benches/lib/start.sp: PRESET never rises")
    t_on, t_off = 0.5 * (tp[1] + tp[2]), on[-1]
    p["V_P"], p["T_PRE"] = preset_fit(t, vi, t_on, t_off - 5e-9, env.vdd)
    return p


LOOP_GAINS_DB = (0, -10, -20, -30)  # the compress bench's segments (input knee +0 .. +30 dB)


def loop_figures(p):
    """At each gain of LOOP_GAINS_DB (model/halfcycle.py): the droop of the slow release (the
    rate while the loop fires) in half a period, the peak at which a half-cycle's kick meets
    it (its overshoot over the mean threshold K) and the kick's slope there in dB of gain
    per dB of peak."""
    out = []
    for g in LOOP_GAINS_DB:
        try:
            vs = halfcycle.vs_at_gain(p["VG"], g)
            droop = halfcycle.droop_db(p["I_SLOW"], p["C_INT"], vs)
            comp = halfcycle.comparator_at(p, g)
            peak = halfcycle.equilibrium_peak(droop, comp, p["C_INT"], vs)
            slope = halfcycle.kick_slope_db(peak, comp, p["C_INT"], vs)
        except halfcycle.LoopError as exc:
            note(f"no droop and kick at {g} dB: {exc}")
            continue
        k_mean = 0.5 * (comp[0][0] + comp[1][0])
        out += [(f"droop{-g}_db", droop), (f"kick_slope{-g}", slope),
                (f"overshoot{-g}_na", (peak - k_mean) * 1e9)]
    return out


def param_figures(p):
    vs = local_vs(p["VG"])
    return [
        ("v_s0_mv", vs[0] * 1e3),
        ("vint0_v", p["VG"][0]),
        ("floor_gain_db", 20 * math.log10(p["G_F"])),
        ("i_o_ua", p["I_O"] * 1e6),
        ("w_cm_per_us", p["W_CM"] * 1e-6),
        ("k_p_ua", p["K_P"][0] * 1e6),
        ("k_n_ua", p["K_N"][0] * 1e6),
        ("a_p", p["A_P"][0]),
        ("a_n", p["A_N"][0]),
        ("ks_p_ua", p["KS_P"][0] * 1e6),
        ("ks_n_ua", p["KS_N"][0] * 1e6),
        ("as_p", p["AS_P"][0]),
        ("as_n", p["AS_N"][0]),
        ("a_c_p", p["AC_P"]),
        ("a_c_n", p["AC_N"]),
        ("i_att_ua", p["I_ATT"][0] * 1e6),
        ("k_p30_ua", p["K_P"][-1] * 1e6),
        ("k_n30_ua", p["K_N"][-1] * 1e6),
        ("a_p30", p["A_P"][-1]),
        ("a_n30", p["A_N"][-1]),
        ("i_att25_ua", p["I_ATT"][-2] * 1e6),
        ("i_att30_ua", p["I_ATT"][-1] * 1e6),
        ("t_d_ns", p["T_D"] * 1e9),
        ("t_df_ns", p["T_DF"] * 1e9),
        ("t_hold_us", p["T_HOLD"] * 1e6),
        ("i_slow_na", p["I_SLOW"] * 1e9),
        ("i_fast_na", p["I_FAST"] * 1e9),
        ("i_boost_ua", p["I_BOOST"] * 1e6),
        ("i_hold_na", p["I_HOLD"] * 1e9),
        ("c_int_pf", p["C_INT"] * 1e12),
        ("v_p_v", p["V_P"]),
        ("t_pre_ns", p["T_PRE"] * 1e9),
    ]


def model_time(env, exe, bench):
    """The model's settling time on BENCH's stimulus, or None when the measure refuses it."""
    t_stop, t_event, waves = stimulus(bench, env.vdd)
    stim = env.dir / f"model_{bench}.stim"
    stim.write_text(stim_text(t_stop, waves))
    t, y, _ = run_model(exe, stim, env.dir / f"model_{bench}.txt")
    return time_or_refusal(t, y, t_event, bench, f"the model's {bench}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in ("attack", "release")):
        print("usage: fit.py [attack|release]", file=sys.stderr)
        return 2
    runs = argv or ["attack", "release"]
    figures = []
    try:
        env = Env()
        p = fit(env)
        (env.dir / "model_params.svh").write_text(params_svh(p, env.corner))
        note("Verilator build of the model")
        exe = build_model(env.dir / "model_obj", env.dir)

        # a refused time leaves its figures out (their rows are then not measured, which
        # fails them) and the others are printed, as the measure package does
        if "attack" in runs:
            t_m = model_time(env, exe, "attack")
            deck, t_event = bench_setup("attack")
            ngspice(env, "attack_tr", deck_from_bench(env, deck), ["attack.raw"])
            t, (y,) = read_transient(env.dir / "attack.raw", "iout")
            t_tr = time_or_refusal(t, y, t_event, "attack", "the transistors' attack")
            if t_m is not None and t_tr is not None:
                figures.append(("attack_err_pct", 100.0 * abs(t_m - t_tr) / t_tr))
            if t_m is not None:
                figures.append(("attack_us", t_m * 1e6))
            if t_tr is not None:
                figures.append(("attack_tr_us", t_tr * 1e6))
            figures += loop_figures(p)
        if "release" in runs:
            t_r = model_time(env, exe, "release")
            if t_r is not None:
                figures.append(("release_us", t_r * 1e6))
    except (MeasureError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    for name, value in figures + param_figures(p):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
