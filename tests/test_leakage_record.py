"""The attack measure on a record shaped as benches/leakage.sp writes it: a long quiet part with
no tone on coarse steps, then the tone on fine steps from the event (2.1 ms, a zero crossing)."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import MIN_STEP_DB, settling_time

F = 500e3
KNEE = 1e-6
T_STEP = 2.1e-3  # 1050 periods of the tone
TAU = 3e-6
# 1 + 17 exp(-x/tau) (25.1 dB above the knee) enters +2 dB at tau * ln(17 / (10^0.1 - 1))
T_ATT = TAU * math.log(17 / (10 ** 0.1 - 1))


def record(fine_after, coarse=1.7e-6, seed=3):
    """Quiet on steps of about `coarse` to T_STEP, then steps of about `fine_after` to 60 us
    past it (steps drawn in [0.4, 1.6] x, fixed seed); the tone is zero before T_STEP."""
    rng = np.random.default_rng(seed)
    quiet = np.cumsum(coarse * rng.uniform(0.4, 1.6, int(1.2 * T_STEP / coarse)))
    quiet = np.concatenate(([0.0], quiet[quiet < T_STEP]))
    fine = T_STEP + np.cumsum(fine_after * rng.uniform(0.4, 1.6, int(1.2 * 60e-6 / fine_after)))
    t = np.concatenate((quiet, [T_STEP], fine[fine < T_STEP + 60e-6]))
    x = np.maximum(t - T_STEP, 0.0)
    amp = np.where(t < T_STEP, 0.0, KNEE * (1 + 17 * np.exp(-x / TAU)))
    return t, amp * np.sin(2 * np.pi * F * t)


def test_attack_after_coarse_quiet_known():
    """Coarse steps before the event do not count: the time is the known one."""
    t, y = record(fine_after=25e-9)
    assert np.diff(t[t < T_STEP]).max() > 1e-6  # the quiet part is coarse indeed
    s = settling_time(t, y, T_STEP, MIN_STEP_DB["attack"], F, KNEE)
    assert s.t == pytest.approx(T_ATT, rel=0.02)
    assert abs(s.final_db) < 0.05


def test_attack_coarse_after_event_refused():
    """Steps too long after the event (about 6 a half period): no figure."""
    t, y = record(fine_after=170e-9)
    with pytest.raises(MeasureError, match="samples in the period"):
        settling_time(t, y, T_STEP, MIN_STEP_DB["attack"], F, KNEE)


def test_attack_zero_tone_after_event_refused():
    """A record whose tone never starts (amplitude 0 after the event too): no figure."""
    t, _ = record(fine_after=25e-9)
    with pytest.raises(MeasureError):
        settling_time(t, np.zeros_like(t), T_STEP, MIN_STEP_DB["attack"], F, KNEE)
