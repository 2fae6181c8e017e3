"""Total harmonic distortion of a tone from an FFT of whole periods.

The samples are interpolated by a cubic spline onto a uniform grid of whole periods (512 points
a period), DC is removed, and harmonics sit on exact bins, so no window is needed.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError

_EPS = 1e-6  # fraction of a period taken as rounding when aligning to the grid


def thd_dbc(t, y, f=500e3, n_periods=10, t0=None, t1=None, harmonics=10, points=512):
    """THD in dBc: 10*log10(power of harmonics 2..harmonics / power of the fundamental).

    Window: the last n_periods whole periods (aligned to t = 0) ending by t1 (default: the
    record's end), or with t0 given, every whole period inside [t0, t1].
    """
    period = 1.0 / f
    hi = t[-1] if t1 is None else min(t1, t[-1])
    k1 = math.floor(hi / period + _EPS)
    k0 = k1 - n_periods if t0 is None else math.ceil(max(t0, t[0]) / period - _EPS)
    if k0 * period < t[0] - _EPS * period or k1 - k0 < 1:
        raise MeasureError(f"the window holds {max(k1 - k0, 0)} whole periods inside the record"
                           + ("" if t0 is not None else f"; {n_periods} needed"))
    n = k1 - k0
    inside = np.count_nonzero((t >= k0 * period) & (t <= k1 * period))
    if inside < 16 * n:
        raise MeasureError(f"only {inside} samples in {n} periods; at least 16 a period needed")
    tu = (k0 + np.arange(n * points) / points) * period
    yu = CubicSpline(t, y)(tu)
    spec = np.abs(np.fft.rfft(yu - yu.mean())) ** 2
    fund = spec[n]
    if fund == 0:
        raise MeasureError("no fundamental in the window")
    harm = sum(spec[h * n] for h in range(2, harmonics + 1))
    return 10 * math.log10(max(harm / fund, 1e-30))
