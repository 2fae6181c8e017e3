"""Settled output peak against the knee (compress and loop benches), and output headroom.

Headroom is the least drain-to-S2 voltage of a pair of gain-cell outputs: the output pair
OUTP, OUTN (headroom_v) or the replica pair RP, RN (rheadroom_v), with S2 their common source.

A segment [t0, t1] is one input level held steady; its settled output is judged on its last
4 tone cycles (8 half periods, both polarities), each half period's peak of |i| against the knee.
The same window gives the spread of the peaks of each polarity (a limit cycle; an output offset
only parts the two polarities) and the mean of a DC vector such as the mixer's current.
"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .envelope import half_periods, signed_peaks

N_HALF = 8  # last 4 cycles of a segment


class PeakError(NamedTuple):
    err_db: float  # signed error of the worst half period, dB re the knee
    t: float       # time of that half period's peak
    peak: float    # its signed peak (negative for a negative lobe)


class Spread(NamedTuple):
    spread_db: float  # largest over least |peak| of one polarity, dB, the larger polarity
    sign: int         # that polarity, +1 or -1 (sign of its median peak)


class Mean(NamedTuple):
    value: float   # mean over the settled window, sign kept
    name: str      # the vector
    t0: float      # the segment it belongs to
    t1: float


class Headroom(NamedTuple):
    volts: float   # least of A - S2 and B - S2
    t: float       # where it occurs
    node: str      # the name of the lower side ("outp" or "outn" by default)


def _settled_peaks(t, y, t0, t1, f, n_half):
    """Half-period indices, peak times and signed peaks of the last n_half whole half periods
    of [t0, t1]."""
    ks = half_periods(t, f, t0, t1)
    t_peak, peak = signed_peaks(t, y, f, t0, t1)
    if len(peak) < n_half:
        raise MeasureError(f"segment {t0 * 1e6:g}:{t1 * 1e6:g} us holds {len(peak)} whole half "
                           f"periods in the record; {n_half} needed")
    return ks[-n_half:], t_peak[-n_half:], peak[-n_half:]


def segment_error(t, y, t0, t1, f=500e3, knee=1e-6, n_half=N_HALF):
    """Worst peak error in dB over the last n_half whole half periods of [t0, t1], sign kept.

    Each half period's error is 20*log10(|peak| / knee); the worst is the largest in magnitude.
    """
    _, t_peak, peak = _settled_peaks(t, y, t0, t1, f, n_half)
    with np.errstate(divide="ignore"):
        err = np.maximum(20 * np.log10(np.abs(peak) / knee), -180.0)
    w = int(np.argmax(np.abs(err)))
    return PeakError(float(err[w]), float(t_peak[w]), float(peak[w]))


def worst_error(t, y, segments, f=500e3, knee=1e-6, n_half=N_HALF):
    """Largest |error| in dB over SEGMENTS [(t0, t1), ...], and each segment's PeakError."""
    if not segments:
        raise MeasureError("no segment given")
    errors = [segment_error(t, y, t0, t1, f, knee, n_half) for t0, t1 in segments]
    return max(abs(e.err_db) for e in errors), errors


def headroom(t, a, b, s2, t_start, names=("outp", "outn")):
    """Least of A - S2 and B - S2 (volts) over the samples at or after t_start.

    A, B are the output pair (OUTP, OUTN) or the replica pair (RP, RN); NAMES name them.
    """
    sel = np.flatnonzero(t >= t_start - 1e-15)
    if sel.size == 0:
        raise MeasureError(f"no sample at or after t = {t_start * 1e6:g} us")
    da, db = a[sel] - s2[sel], b[sel] - s2[sel]
    ia, ib = int(np.argmin(da)), int(np.argmin(db))
    if da[ia] <= db[ib]:
        return Headroom(float(da[ia]), float(t[sel[ia]]), names[0])
    return Headroom(float(db[ib]), float(t[sel[ib]]), names[1])




def segment_spread(t, y, t0, t1, f=500e3, n_half=N_HALF):
    """Spread in dB of the peaks of each polarity over the last n_half half periods of [t0, t1].

    Half periods of even and of odd index hold the tone's two polarities; each group's spread is
    20*log10(max |peak| / min |peak|), and the larger of the two is returned.
    """
    if n_half < 4 or n_half % 2:
        raise MeasureError(f"spread needs an even number of half periods, at least 4; {n_half} given")
    ks, _, peak = _settled_peaks(t, y, t0, t1, f, n_half)
    best = None
    for parity in (0, 1):
        group = peak[ks % 2 == parity]
        size = np.abs(group)
        with np.errstate(divide="ignore"):
            spread = min(20 * np.log10(size.max() / size.min()), 180.0) if size.max() > 0 else 0.0
        sign = 1 if np.median(group) >= 0 else -1
        if best is None or spread > best.spread_db:
            best = Spread(float(spread), sign)
    return best


def worst_spread(t, y, segments, f=500e3, n_half=N_HALF):
    """Largest spread in dB over SEGMENTS [(t0, t1), ...], and each segment's Spread."""
    if not segments:
        raise MeasureError("no segment given")
    spreads = [segment_spread(t, y, t0, t1, f, n_half) for t0, t1 in segments]
    return max(s.spread_db for s in spreads), spreads


def settled_mean(t, y, t0, t1, f=500e3, n_half=N_HALF):
    """Mean of y over the last n_half whole half periods of [t0, t1] (whole tone cycles for an
    even n_half, so the tone drops out), by the trapezoid rule on the simulator's samples."""
    ks = half_periods(t, f, t0, t1)
    if len(ks) < n_half:
        raise MeasureError(f"segment {t0 * 1e6:g}:{t1 * 1e6:g} us holds {len(ks)} whole half "
                           f"periods in the record; {n_half} needed")
    h = 0.5 / f
    ta, tb = ks[-n_half] * h, (ks[-1] + 1) * h
    inside = (t > ta) & (t < tb)
    ts = np.concatenate(([ta], t[inside], [tb]))
    ys = np.concatenate(([np.interp(ta, t, y)], y[inside], [np.interp(tb, t, y)]))
    if not np.all(np.isfinite(ys)):
        raise MeasureError(f"non-finite samples in {ta * 1e6:g}:{tb * 1e6:g} us")
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (tb - ta))


def worst_mean(t, vectors, segments, f=500e3, n_half=N_HALF):
    """The settled mean of largest magnitude over VECTORS {name: y} and SEGMENTS, sign kept."""
    if not segments or not vectors:
        raise MeasureError("no segment or no vector given")
    means = [Mean(settled_mean(t, y, t0, t1, f, n_half), name, t0, t1)
             for t0, t1 in segments for name, y in vectors.items()]
    return max(means, key=lambda m: abs(m.value))
