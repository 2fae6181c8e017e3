"""Settled output peak against the knee (compress and loop benches), and output headroom.

Headroom is the least drain-to-S2 voltage of a pair of gain-cell outputs: the output pair
OUTP, OUTN (headroom_v) or the replica pair RP, RN (rheadroom_v), with S2 their common source.

A segment [t0, t1] is one input level held steady; its settled output is judged on its last
4 tone cycles (8 half periods, both polarities), each half period's peak of |i| against the knee.
"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .envelope import signed_peaks

N_HALF = 8  # last 4 cycles of a segment


class PeakError(NamedTuple):
    err_db: float  # signed error of the worst half period, dB re the knee
    t: float       # time of that half period's peak
    peak: float    # its signed peak (negative for a negative lobe)


class Headroom(NamedTuple):
    volts: float   # least of A - S2 and B - S2
    t: float       # where it occurs
    node: str      # the name of the lower side ("outp" or "outn" by default)


def segment_error(t, y, t0, t1, f=500e3, knee=1e-6, n_half=N_HALF):
    """Worst peak error in dB over the last n_half whole half periods of [t0, t1], sign kept.

    Each half period's error is 20*log10(|peak| / knee); the worst is the largest in magnitude.
    """
    t_peak, peak = signed_peaks(t, y, f, t0, t1)
    if len(peak) < n_half:
        raise MeasureError(f"segment {t0 * 1e6:g}:{t1 * 1e6:g} us holds {len(peak)} whole half "
                           f"periods in the record; {n_half} needed")
    t_peak, peak = t_peak[-n_half:], peak[-n_half:]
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
