"""Peak of a tone in each of its half periods, and its amplitude in each whole period.

The tone's phase is 0 at t = 0, so half period k spans [k/(2f), (k+1)/(2f)] and holds one
lobe of one polarity, and whole period k spans [k/f, (k+1)/f] and holds one lobe of each.
Work is on the simulator's own (variable-step) samples: an extreme is the sample of largest
|y| (half periods) or of largest or least y (whole periods), refined by the parabola through
it and its two neighbours.

The half-period peak of |y| counts the output's DC with the tone (compression judges that);
the amplitude, half the peak-to-peak of a whole period, does not (times judge that).
"""

import math

import numpy as np

from . import MeasureError

MIN_SAMPLES = 8  # per half period; coarser records cannot place a peak to 0.2 dB
_EPS = 1e-6      # fraction of a half period taken as rounding when aligning to the grid


SPACING_RATIO = 4.0  # largest ratio of the two sample spacings that _vertex refines


def half_periods(t, f, t_from=None, t_to=None):
    """Indices k of the whole half periods [k/(2f), (k+1)/(2f)] inside the record and
    inside [t_from, t_to]."""
    return _spans(t, 0.5 / f, t_from, t_to)


def periods(t, f, t_from=None, t_to=None):
    """Indices k of the whole periods [k/f, (k+1)/f] inside the record and inside [t_from, t_to]."""
    return _spans(t, 1.0 / f, t_from, t_to)


def _spans(t, h, t_from, t_to):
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
    t_peak = np.empty(len(ks))
    peak = np.empty(len(ks))
    for n, (a, b) in enumerate(_bounds(t, ks, h, MIN_SAMPLES, "half period")):
        j = a + int(np.argmax(np.abs(y[a:b])))
        t_peak[n], peak[n] = _extreme(t, y, j, a, b, 1.0 if y[j] >= 0 else -1.0)
    return t_peak, peak


def amplitude(t, y, f=500e3, t_from=None, t_to=None):
    """Amplitude of the tone, half its peak-to-peak, in each whole period in [t_from, t_to].

    Returns (t_mid, amp) in time order: t_mid is midway between the period's maximum and its
    minimum, amp is (maximum - minimum) / 2, so a DC offset drops out. MeasureError if a period
    holds under 2 * MIN_SAMPLES samples.
    """
    T = 1.0 / f
    ks = periods(t, f, t_from, t_to)
    t_mid = np.empty(len(ks))
    amp = np.empty(len(ks))
    for n, (a, b) in enumerate(_bounds(t, ks, T, 2 * MIN_SAMPLES, "period")):
        t_hi, hi = _extreme(t, y, a + int(np.argmax(y[a:b])), a, b, 1.0)
        t_lo, lo = _extreme(t, y, a + int(np.argmin(y[a:b])), a, b, -1.0)
        t_mid[n], amp[n] = 0.5 * (t_hi + t_lo), 0.5 * (hi - lo)
    return t_mid, amp


def _bounds(t, ks, h, least, what):
    """Sample ranges [a, b) of the spans [k*h, (k+1)*h], ends included; MeasureError if one
    holds under LEAST samples."""
    tol = 1e-9 * h
    starts = np.searchsorted(t, ks * h - tol, side="left")
    ends = np.searchsorted(t, (ks + 1) * h + tol, side="right")
    for k, a, b in zip(ks, starts, ends):
        if b - a < least:
            raise MeasureError(f"only {b - a} samples in the {what} at {k * h * 1e6:.3f} us; "
                               f"at least {least} needed (lower the bench's time step)")
    return list(zip(starts, ends))


def _extreme(t, y, j, a, b, s):
    """Time and value of the extreme of s*y at sample j of [a, b), refined by a parabola when
    j has a neighbour on each side inside the span."""
    if a < j < b - 1:
        return _vertex(t[j - 1:j + 2], y[j - 1:j + 2], s)
    return t[j], y[j]


def envelope(t, y, f=500e3, t_from=None, t_to=None):
    """Envelope of the tone: (t_peak, peak of |y|) in each whole half period in [t_from, t_to]."""
    t_peak, peak = signed_peaks(t, y, f, t_from, t_to)
    return t_peak, np.abs(peak)


def _vertex(ts, ys, s):
    """Extreme of the parabola through three samples whose middle one has the largest s*y
    (s = +1 a maximum, -1 a minimum)."""
    a0, a1, a2 = s * ys
    x0, x2 = ts[0] - ts[1], ts[2] - ts[1]
    # A parabola through samples spaced very unequally (the simulator's small steps beside
    # a fast edge) extrapolates far beyond them: a 0.15 uA glitch read as 1.9 uA. Refine only
    # where the two spacings are within SPACING_RATIO of each other; else take the sample.
    if max(-x0, x2) > SPACING_RATIO * min(-x0, x2):
        return ts[1], ys[1]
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
