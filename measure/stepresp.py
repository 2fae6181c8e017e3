"""Phase margin estimated from a closed-loop step response.

A feedback loop whose closed-loop response is dominated by one pair of poles
overshoots a step by Mp = exp(-pi*zeta/sqrt(1 - zeta^2)); its phase margin is
PM = atan(2*zeta / sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2)). This is an estimate:
it holds for a second-order loop, which the benches' loops are to first
order. An overshoot below MIN_OVERSHOOT cannot be told from a well-damped
response; the margin is then reported as the value at MIN_OVERSHOOT, a lower
bound.
"""

import math

import numpy as np

from . import MeasureError

MIN_OVERSHOOT = 0.005


def overshoot(t, y, t_step, t_end, pre=0.2e-6, tail=0.3e-6):
    """Fractional overshoot of y's step at t_step, judged up to t_end.

    The base is the mean of y over `pre` before the step, the final value the
    mean over the last `tail` before t_end. MeasureError if the step is too
    small to judge (under 1e-12 of scale) or a window holds no sample.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    before = (t >= t_step - pre) & (t < t_step)
    after = (t >= t_step) & (t <= t_end)
    last = (t >= t_end - tail) & (t <= t_end)
    if not before.any() or not after.any() or not last.any():
        raise MeasureError("a window of the step response holds no sample")
    base, final = float(np.mean(y[before])), float(np.mean(y[last]))
    step = final - base
    if abs(step) <= 1e-12 * max(abs(base), abs(final), 1e-30):
        raise MeasureError("no step in the response")
    peak = np.max((y[after] - base) / step)
    return max(float(peak) - 1.0, 0.0)


def phase_margin_deg(mp):
    """Phase margin (degrees) of the second-order loop that overshoots by mp."""
    mp = max(mp, MIN_OVERSHOOT)
    if mp >= 1.0:
        return 0.0
    ln = math.log(mp)
    zeta = -ln / math.sqrt(math.pi ** 2 + ln ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
