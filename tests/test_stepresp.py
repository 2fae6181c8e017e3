"""Tests of measure.stepresp: overshoot of a step and the phase margin it implies."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.stepresp import MIN_OVERSHOOT, overshoot, phase_margin_deg


def _second_order(t, t0, zeta, wn, base, step):
    x = np.clip(t - t0, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    r = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return base + step * np.where(t >= t0, r, 0.0)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("step", [+0.3e-6, -0.3e-6])
def test_overshoot_of_a_known_second_order_step(zeta, step):
    t = np.linspace(0, 10e-6, 100001)
    y = _second_order(t, 2e-6, zeta, 2 * math.pi * 2e6, 3e-6, step)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoot(t, y, 2e-6, 10e-6) == pytest.approx(expected, rel=0.02)


def test_phase_margin_known_points():
    # zeta = 0.5 overshoots 16.3 % and has 51.8 deg; zeta = 0.3: 37.2 %, 33.3 deg
    assert phase_margin_deg(0.163) == pytest.approx(51.8, abs=0.5)
    assert phase_margin_deg(0.372) == pytest.approx(33.3, abs=0.5)
    assert phase_margin_deg(0.372) < phase_margin_deg(0.163)


def test_no_overshoot_is_a_lower_bound():
    t = np.linspace(0, 10e-6, 10001)
    y = (t >= 2e-6) * (1.0 - np.exp(-np.clip(t - 2e-6, 0, None) / 0.2e-6))
    assert overshoot(t, y, 2e-6, 10e-6) == 0.0
    assert phase_margin_deg(0.0) == pytest.approx(phase_margin_deg(MIN_OVERSHOOT))
    assert phase_margin_deg(0.0) > 70


def test_flat_or_empty_response_is_refused():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        overshoot(t, np.full_like(t, 3e-6), 2e-6, 10e-6)
    with pytest.raises(MeasureError):
        overshoot(t, np.ones_like(t), 20e-6, 30e-6)


def _write_raw(path, t, icm, s2):
    """The stability bench's raw file: the loop-gain probe runs (a one-pole loop, 90 deg) and
    the closed-loop steps, whose overshoot gives the printed cross-check."""
    from rawcases import probe_plots, sweep, write_plots
    f = sweep()
    t_loop = 1e3 / (1 + 1j * f / 1e4)
    write_plots(path, [p for tag in ("cm", "fo", "cc", "cl", "il")
                      for p in probe_plots(tag, f, t_loop)]
                + [("Transient Analysis", ["time", "icm", "v(s2)"], [t, icm, s2])])


def test_cli_takes_the_worst_gain_in_both_orders(tmp_path):
    import subprocess
    import sys
    t = np.linspace(0, 9e-6, 9001)
    wn = 2 * math.pi * 3e6
    a = tmp_path / "a.raw"   # well damped cell loop, ringing follower
    b = tmp_path / "b.raw"   # the other way round
    _write_raw(a, t, _second_order(t, 3e-6, 0.7, wn, 6e-6, 0.6e-6), _second_order(t, 6e-6, 0.3, wn, 0.1, 0.01))
    _write_raw(b, t, _second_order(t, 3e-6, 0.3, wn, 6e-6, 0.6e-6), _second_order(t, 6e-6, 0.7, wn, 0.1, 0.01))
    figs = []
    for order in ((a, b), (b, a)):
        r = subprocess.run([sys.executable, "-m", "measure", "stability", "--raw", ",".join(map(str, order)),
                            "--segments", "3e-6:5.9e-6,6e-6:9e-6"], capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        figs.append(dict(line.split(" = ") for line in r.stdout.split("\n") if " = " in line))
    assert figs[0] == figs[1]
    low = phase_margin_deg(math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)))
    assert float(figs[0]["cell_cm_pm_step_deg"]) == pytest.approx(low, abs=1.0)
    assert float(figs[0]["follower_pm_step_deg"]) == pytest.approx(low, abs=1.0)
    assert float(figs[0]["cell_cm_pm_deg"]) == pytest.approx(90.0, abs=0.1)
