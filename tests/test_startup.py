"""Tests of measure.startup: the latest settling time of several bias vectors, in both orders."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.startup import latest_settling
from rawcases import write_plots

ROOT = Path(__file__).resolve().parents[1]
T = np.linspace(0, 20e-6, 20001)
T_EVENT = 1e-6


def _exp(tau, final, start=0.0):
    """start until T_EVENT, then an exponential of time constant tau to final."""
    y = np.full_like(T, start)
    after = T >= T_EVENT
    y[after] = final + (start - final) * np.exp(-(T[after] - T_EVENT) / tau)
    return y


# 95 % of final at tau*ln(20) after the event
FAST, SLOW = _exp(0.3e-6, 3e-6), _exp(1.0e-6, 0.6, start=1.8)
T_FAST, T_SLOW = 0.3e-6 * math.log(20), 1.0e-6 * math.log(1.2 / 0.03)


@pytest.mark.parametrize("order", [("icm", "comp_cm"), ("comp_cm", "icm")])
def test_latest_of_two_in_both_orders(order):
    vecs = {"icm": FAST, "comp_cm": SLOW}
    name, each = latest_settling(T, {n: vecs[n] for n in order}, T_EVENT)
    assert name == "comp_cm"
    assert each["icm"] == pytest.approx(T_FAST, rel=1e-3)
    assert each["comp_cm"] == pytest.approx(T_SLOW, rel=1e-3)


def test_one_vector_is_its_own_time():
    name, each = latest_settling(T, {"icm": FAST}, T_EVENT)
    assert name == "icm" and each["icm"] == pytest.approx(T_FAST, rel=1e-3)


def test_a_vector_that_does_not_settle_refuses_all():
    ramp = np.where(T > T_EVENT, (T - T_EVENT) * 1e5, 0.0)     # still rising at the end
    with pytest.raises(MeasureError, match="comp_cm"):
        latest_settling(T, {"icm": FAST, "comp_cm": ramp}, T_EVENT)
    with pytest.raises(MeasureError):
        latest_settling(T, {}, T_EVENT)


def _cli(raw, vectors):
    return subprocess.run([sys.executable, "-m", "measure", "startup", "--raw", str(raw), "--vector",
                           vectors, "--t-event", str(T_EVENT)], cwd=ROOT, capture_output=True, text=True)


def test_cli_several_vectors_in_both_orders(tmp_path):
    raw = tmp_path / "startup.raw"
    write_plots(raw, [("Transient Analysis", ["time", "icm", "ccm"], [T, FAST, SLOW])])
    outs = [_cli(raw, v) for v in ("icm,ccm", "ccm,icm")]
    for r in outs:
        assert r.returncode == 0, r.stderr
        name, value = r.stdout.strip().split(" = ")
        assert name == "t_us" and float(value) == pytest.approx(T_SLOW * 1e6, rel=1e-3)
    assert outs[0].stdout == outs[1].stdout
    one = _cli(raw, "icm")
    assert float(one.stdout.split(" = ")[1]) == pytest.approx(T_FAST * 1e6, rel=1e-3)


def test_cli_missing_vector_prints_no_figure(tmp_path):
    raw = tmp_path / "startup.raw"
    write_plots(raw, [("Transient Analysis", ["time", "icm"], [T, FAST])])
    r = _cli(raw, "icm,ccm")
    assert r.returncode == 1 and r.stdout == "" and "ccm" in r.stderr
