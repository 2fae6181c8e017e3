"""Tests of measure.dcsettle: start-up settling of a bias quantity."""

import math
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.dcsettle import dc_settling_time


def _exp(t, t0, tau, final=3e-6, start=0.0):
    y = np.full_like(t, start)
    after = t >= t0
    y[after] = final + (start - final) * np.exp(-(t[after] - t0) / tau)
    return y


def test_rising_exponential_known_answer():
    t = np.linspace(0, 20e-6, 20001)
    y = _exp(t, 1e-6, 1e-6)
    # enters 95% of final at tau*ln(20) after the event
    assert dc_settling_time(t, y, 1e-6) == pytest.approx(1e-6 * math.log(20), rel=1e-3)


def test_falling_exponential_and_time_constant_scale():
    t = np.linspace(0, 40e-6, 40001)
    y1 = _exp(t, 1e-6, 1e-6, final=3e-6, start=9e-6)
    y2 = _exp(t, 1e-6, 2e-6, final=3e-6, start=9e-6)
    a = dc_settling_time(t, y1, 1e-6)
    b = dc_settling_time(t, y2, 1e-6)
    assert a == pytest.approx(1e-6 * math.log(2 / 0.05), rel=1e-3)   # (9-3)/3 = 2 -> 5%
    assert b == pytest.approx(2 * a, rel=1e-3)


def test_last_entry_counts_after_an_excursion():
    t = np.linspace(0, 20e-6, 20001)
    y = _exp(t, 1e-6, 0.2e-6)
    y[(t > 5e-6) & (t < 6e-6)] = 2e-6          # leaves the band again
    assert dc_settling_time(t, y, 1e-6) == pytest.approx(5e-6, abs=2e-9)


def test_inside_from_the_start_is_zero():
    t = np.linspace(0, 10e-6, 1001)
    assert dc_settling_time(t, np.full_like(t, 3e-6), 1e-6) == 0.0


def test_not_settled_or_short_record_is_refused():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        dc_settling_time(t, 3e-6 * (1 + t / 1e-6), 1e-6)     # still ramping at the end
    with pytest.raises(MeasureError):
        dc_settling_time(t, np.full_like(t, 3e-6), 9e-6)     # no room for the final window


def test_cli_missing_raw_prints_no_figure(tmp_path):
    r = subprocess.run([sys.executable, "-m", "measure", "startup", "--raw", str(tmp_path / "none.raw"),
                        "--t-event", "1e-6", "--vector", "icm"], capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout
