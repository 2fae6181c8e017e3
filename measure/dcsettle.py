"""Settling of a bias quantity: the last entry into a band around its final value.

Used for start-up: after the supply ramp ends (t_event), the time at which the
quantity last enters +-band of its final value (the mean over the last
`final_window` seconds of the record) and stays there to the end.
"""

import numpy as np

from . import MeasureError


def dc_settling_time(t, y, t_event, band=0.05, final_window=2e-6):
    """Seconds from t_event until y last enters [final*(1-band), final*(1+band)].

    The entry is interpolated linearly between the samples on either side of the
    band edge that was crossed. Zero if y is already inside at t_event.
    MeasureError if the record does not reach past t_event + final_window, if the
    final value is zero, or if the last sample lies outside the band.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t_event < t[0] or t[-1] - final_window <= t_event:
        raise MeasureError("the record does not cover the event and the final window")
    tail = t >= t[-1] - final_window
    final = float(np.mean(y[tail]))
    if final == 0.0:
        raise MeasureError("final value is zero")
    lo, hi = sorted((final * (1 - band), final * (1 + band)))
    keep = t >= t_event
    ts, ys = t[keep], y[keep]
    inside = (ys >= lo) & (ys <= hi)
    if not inside[-1]:
        raise MeasureError("the last sample lies outside the band: not settled")
    out = np.flatnonzero(~inside)
    if len(out) == 0:
        return 0.0
    k = out[-1]                      # last sample outside; k + 1 is inside
    edge = hi if ys[k] > hi else lo
    t0, t1, y0, y1 = ts[k], ts[k + 1], ys[k], ys[k + 1]
    t_in = t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    return float(t_in - t_event)
