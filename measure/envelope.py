"""Peak of a tone in each of its half periods.

The tone's phase is 0 at t = 0, so half period k spans [k/(2f), (k+1)/(2f)] and holds one
lobe of one polarity. Work is on the simulator's own (variable-step) samples: the sample of
largest |y| in a half period, refined by the parabola through it and its two neighbours.
"""

import math

import numpy as np

from . import MeasureError

MIN_SAMPLES = 8  # per half period; coarser records cannot place a peak to 0.2 dB
_EPS = 1e-6      # fraction of a half period taken as rounding when aligning to the grid


def half_periods(t, f, t_from=None, t_to=None):
    """Indices k of the whole half periods [k/(2f), (k+1)/(2f)] inside the record and
    inside [t_from, t_to]."""
    h = 0.5 / f
    lo = t[0] if t_from is None else max(t_from, t[0])
    hi = t[-1] if t_to is None else min(t_to, t[-1])
    return np.arange(math.ceil(lo / h - _EPS), math.floor(hi / h + _EPS))


def signed_peaks(t, y, f=500e3, t_from=None, t_to=None):
    """Signed peak of y in each whole half period inside [t_from, t_to] (default: the record).

    Returns (t_peak, peak): arrays with the time and the signed value of the extreme of |y| in
    each half period, in time order. MeasureError if a half period holds under MIN_SAMPLES samples.
    """
    h = 0.5 / f
    ks = half_periods(t, f, t_from, t_to)
    tol = 1e-9 * h
    starts = np.searchsorted(t, ks * h - tol, side="left")
    ends = np.searchsorted(t, (ks + 1) * h + tol, side="right")
    t_peak = np.empty(len(ks))
    peak = np.empty(len(ks))
    for n, (a, b) in enumerate(zip(starts, ends)):
        if b - a < MIN_SAMPLES:
            raise MeasureError(f"only {b - a} samples in the half period at "
                               f"{ks[n] * h * 1e6:.3f} us; at least {MIN_SAMPLES} needed "
                               f"(lower the bench's time step)")
        j = a + int(np.argmax(np.abs(y[a:b])))
        t_peak[n], peak[n] = t[j], y[j]
        if a < j < b - 1:
            t_peak[n], peak[n] = _vertex(t[j - 1:j + 2], y[j - 1:j + 2])
    return t_peak, peak


def envelope(t, y, f=500e3, t_from=None, t_to=None):
    """Envelope of the tone: (t_peak, peak of |y|) in each whole half period in [t_from, t_to]."""
    t_peak, peak = signed_peaks(t, y, f, t_from, t_to)
    return t_peak, np.abs(peak)


def _vertex(ts, ys):
    """Extreme of the parabola through three samples whose middle one has the largest |y|."""
    s = 1.0 if ys[1] >= 0 else -1.0
    a0, a1, a2 = s * ys
    x0, x2 = ts[0] - ts[1], ts[2] - ts[1]
    d01 = (a1 - a0) / -x0
    d12 = (a2 - a1) / x2
    c = (d12 - d01) / (x2 - x0)
    if c >= 0:
        return ts[1], ys[1]
    x = 0.5 * (x0 - d01 / c)
    if not x0 <= x <= x2:
        return ts[1], ys[1]
    top = a0 + d01 * (x - x0) + c * (x - x0) * x
    return ts[1] + x, s * max(top, a1)
