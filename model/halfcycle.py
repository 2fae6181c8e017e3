"""Half-cycle arithmetic of the fitted loop: release droop and attack kick."""

import math

import numpy as np
from scipy.optimize import brentq

DB_PER_NP = 20.0 / math.log(10.0)
KNOT_DB = 5.0          # gain between knots of the law
GC_DB = (0.0, -20.0, -25.0, -30.0)  # gains of the comparator constants (the model's GC_DB)
PERIOD = 2e-6          # the 500 kHz tone


class LoopError(ValueError):
    """Arithmetic that has no answer for the data given."""


def vint_at_gain(vg, gain_db, step_db=KNOT_DB):
    """VINT where the piecewise law (VG[k] at -5k dB) gives GAIN_DB re the floor."""
    vg = np.asarray(vg, dtype=float)
    lo = -step_db * (vg.size - 1)
    if vg.ndim != 1 or vg.size < 2 or not np.all(np.isfinite(vg)) or np.any(np.diff(vg) <= 0):
        raise LoopError(f"knots must be finite and rising: {vg}")
    if not lo <= gain_db <= 0.0:
        raise LoopError(f"gain {gain_db:g} dB outside the law (0 to {lo:g} dB)")
    return float(np.interp(-gain_db, step_db * np.arange(vg.size), vg))


def vs_at_gain(vg, gain_db, step_db=KNOT_DB):
    """Local V_S (V per neper) at GAIN_DB: the law's slope over a window of one knot step
    centred on the gain, held inside the law's ends (so that a gain on a knot takes the mean
    of its two segments, and 0 dB takes the first segment)."""
    vg = np.asarray(vg, dtype=float)
    lo = -step_db * (vg.size - 1)
    if not lo <= gain_db <= 0.0:
        raise LoopError(f"gain {gain_db:g} dB outside the law (0 to {lo:g} dB)")
    hi_db = min(0.0, gain_db + step_db / 2)
    lo_db = max(lo, hi_db - step_db)
    hi_db = lo_db + step_db
    dv = vint_at_gain(vg, lo_db, step_db) - vint_at_gain(vg, hi_db, step_db)
    return dv / (step_db / DB_PER_NP)


def droop_db(i_rel, c_int, vs, period=PERIOD):
    """Gain change (dB) that the release current makes in half a tone period."""
    if not (i_rel > 0 and c_int > 0 and vs > 0 and period > 0):
        raise LoopError(f"droop of I_rel {i_rel:g}, C {c_int:g}, V_S {vs:g}, T {period:g}")
    return DB_PER_NP * i_rel * (period / 2) / (c_int * vs)


def const_at_gain(values, gain_db):
    """A comparator constant at GAIN_DB: linear in dB between the gains GC_DB, held beyond
    (the model's at_gain)."""
    c = np.asarray(values, dtype=float)
    if c.shape != (len(GC_DB),):
        raise LoopError(f"need {len(GC_DB)} values, got shape {c.shape}")
    return float(np.interp(-gain_db, [-g for g in GC_DB], c))


# --- the comparator's law ----------------------------------------------------------------
# A law is (K, A, K_S, A_S, I_att): the attack current at an output current of size x is
# min(I_att, max(0, A (x - K), A_S (x - K_S))), a proportional part from the threshold K and
# a steep part, capped at I_att (the model's attack_of).

def attack_current(x, law):
    k, a, k_s, a_s, i_att = law
    x = np.asarray(x, dtype=float)
    return np.minimum(i_att, np.maximum(0.0, np.maximum(a * (x - k), a_s * (x - k_s))))


def law_ramps(law):
    """The law as a sum of ramps, [(x_j, s_j)]: attack = sum of s_j (x - x_j) where positive.
    LoopError for constants out of range or a kink below zero output current."""
    k, a, k_s, a_s, i_att = law
    if not (all(math.isfinite(v) for v in law) and a > 0 and a_s > 0 and i_att > 0):
        raise LoopError(f"law K {k:g}, A {a:g}, K_S {k_s:g}, A_S {a_s:g}, I_att {i_att:g}")
    cand = {k, k_s, k + i_att / a, k_s + i_att / a_s}
    if a != a_s:
        cand.add((a * k - a_s * k_s) / (a - a_s))
    xs = np.array(sorted(cand))
    fs = attack_current(xs, law)
    slopes = np.concatenate(([0.0], np.diff(fs) / np.diff(xs), [0.0]))
    ramps = [(float(x), float(s)) for x, s in zip(xs, np.diff(slopes)) if abs(s) > 1e-12 * a]
    if not ramps or ramps[0][0] < 0:
        raise LoopError(f"the law's first kink lies at {ramps[0][0] if ramps else 0:g} A")
    return ramps


def _lobe_part(p, x):
    """Integral over theta in (0, pi) of (P sin theta - x), where positive."""
    if p <= x:
        return 0.0
    return 2.0 * (math.sqrt(p * p - x * x) - x * math.acos(x / p))


def lobe_charge(p, law, period=PERIOD):
    """Attack charge (C) of one half-cycle lobe of a sine of peak P through the law."""
    if not p >= 0:
        raise LoopError(f"lobe of peak {p:g}")
    w = 2.0 * math.pi / period
    return sum(s * _lobe_part(p, x) for x, s in law_ramps(law)) / w


def lobe_charge_slope(p, law, period=PERIOD):
    """dQ/dP of lobe_charge (C per A)."""
    w = 2.0 * math.pi / period
    return sum(2.0 * s * math.sqrt(1.0 - (x / p) ** 2)
               for x, s in law_ramps(law) if p > x) / w


def comparator_at(p_fit, gain_db):
    """The laws of both polarities at GAIN_DB from the fitted arrays (K_P, A_P, KS_P, AS_P,
    the same with _N, I_ATT): [positive, negative]."""
    i_att = const_at_gain(p_fit["I_ATT"], gain_db)
    return [tuple(const_at_gain(p_fit[f"{name}_{tag}"], gain_db)
                  for name in ("K", "A", "KS", "AS")) + (i_att,) for tag in ("P", "N")]


def kick_db(p, comp, c_int, vs, period=PERIOD):
    """Gain change (dB) of one half-cycle's attack charge at peak P, the mean of the two
    polarities' laws COMP."""
    q = np.mean([lobe_charge(p, law, period) for law in comp])
    return DB_PER_NP * q / (c_int * vs)


def kick_slope(p, comp, c_int, vs, period=PERIOD):
    """dk/dP of kick_db (dB per A)."""
    dq = np.mean([lobe_charge_slope(p, law, period) for law in comp])
    return DB_PER_NP * dq / (c_int * vs)


def kick_slope_db(p, comp, c_int, vs, period=PERIOD):
    """dk/dP with the peak in dB too (dB of gain per dB of peak, dimensionless)."""
    return kick_slope(p, comp, c_int, vs, period) * p / DB_PER_NP


def equilibrium_peak(droop, comp, c_int, vs, period=PERIOD):
    """Peak P (A) at which one half-cycle's kick equals the droop. LoopError when even the
    saturated kick falls short."""
    lo = min(law_ramps(law)[0][0] for law in comp)
    hi = max(law_ramps(law)[-1][0] for law in comp) * 1e3
    if kick_db(hi, comp, c_int, vs, period) <= droop:
        raise LoopError(f"the saturated kick stays below the droop {droop:.3g} dB")
    return brentq(lambda x: kick_db(x, comp, c_int, vs, period) - droop, lo, hi,
                  xtol=1e-15, rtol=1e-12)
