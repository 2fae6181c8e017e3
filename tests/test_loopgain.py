"""Tests of measure.loopgain and the stability figures: loop gains with known margins and
crossovers, a loop gain below one, worst-of-two in both orders, garbled and missing records."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.loopgain import Margin, phase_margin, probe_runs, tian_loop_gain, worst_margin
from measure.rawfile import RawError, read_raw
from rawcases import probe_plots, sweep, two_pole, two_pole_margin, write_plots

ROOT = Path(__file__).resolve().parents[1]
F = sweep()


def runs(t, **kw):
    """probe_runs of the synthetic probe plots of loop gain T, written and read back."""
    return probe_runs(_plots(probe_plots("cm", F, t, **kw)), "cm")


def _plots(plots):
    """PLOTS written to a raw file and read back."""
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "x.raw"
        write_plots(p, plots)
        return read_raw(p)


# --- the Tian combination -----------------------------------------------------

@pytest.mark.parametrize("vinj, iinj", [(1.0, 1.0), (0.25, 3e-6)])
def test_tian_gives_back_the_known_loop_gain(vinj, iinj):
    t = two_pole(F, 300.0, 50e3, 20e6)
    f, vrun, irun = runs(t, vinj=vinj, iinj=iinj)
    assert np.allclose(f, F)
    got = tian_loop_gain(vrun, irun)
    assert np.allclose(got, t, rtol=1e-9, atol=0)


def test_tian_sign_is_that_of_negative_feedback():
    # a positive T at low frequency (negative feedback) comes back positive, not -T or 1/T
    f, vrun, irun = runs(two_pole(F, 50.0, 1e5, 1e8))
    t = tian_loop_gain(vrun, irun)
    assert t[0].real == pytest.approx(50.0, rel=1e-6) and abs(t[0].imag) < 0.1


def test_ngspice_probe_gives_the_known_loop_gain():
    # tests/cases/loop_tian.raw: ngspice's own runs of a probe inside a subcircuit, with the
    # bench's conventions (source orientation, i(V) direction, injection through a meter)
    f, vrun, irun = probe_runs(read_raw(ROOT / "tests" / "cases" / "loop_tian.raw"), "cm")
    s = 2j * np.pi * f
    known = 1e-6 / (1 / 10e3 + s * 2e-12) / (1 / 100e3 + 1 / 50e3 + s * 101e-12)
    t = tian_loop_gain(vrun, irun)
    assert np.allclose(t, known, rtol=1e-9, atol=0)
    # exact: |T| = 1 at 9.883 MHz, margin 39.11 deg (solved on a fine grid)
    m = phase_margin(f, t)
    assert m.fc_hz == pytest.approx(9.883e6, rel=0.005)
    assert m.pm_deg == pytest.approx(39.11, abs=0.1)


# --- margin and crossover --------------------------------------------------------

@pytest.mark.parametrize("a0, p1, p2", [(300.0, 50e3, 20e6), (1000.0, 10e3, 3e6), (30.0, 1e5, 2e6)])
def test_two_pole_margin_and_crossover(a0, p1, p2):
    fc, pm = two_pole_margin(a0, p1, p2)
    m = phase_margin(F, two_pole(F, a0, p1, p2))
    assert m.pm_deg == pytest.approx(pm, abs=0.2)
    assert m.fc_hz == pytest.approx(fc, rel=0.005)
    assert m.dc_db == pytest.approx(20 * np.log10(a0), abs=0.01)
    assert len(m.crossings) == 1


def test_known_points_catch_a_factor_of_two():
    # 300 / ((1 + jf/50k)(1 + jf/20M)): fc 12.67 MHz, 57.9 deg (by hand: 15 MHz gain-bandwidth
    # over sqrt(1 + (12.67/20)^2) = 1.184); twice the gain: 20.8 MHz, 44.0 deg
    m1 = phase_margin(F, two_pole(F, 300.0, 50e3, 20e6))
    m2 = phase_margin(F, two_pole(F, 600.0, 50e3, 20e6))
    assert m1.fc_hz == pytest.approx(12.67e6, rel=0.005) and m1.pm_deg == pytest.approx(57.9, abs=0.2)
    assert m2.fc_hz == pytest.approx(20.8e6, rel=0.005) and m2.pm_deg == pytest.approx(44.0, abs=0.2)


def test_one_pole_loop_has_90_degrees():
    m = phase_margin(F, 1000.0 / (1 + 1j * F / 1e4))
    assert m.pm_deg == pytest.approx(90.0, abs=0.1)
    assert m.fc_hz == pytest.approx(1e7, rel=0.005)


def test_loop_gain_below_one_everywhere_is_180():
    m = phase_margin(F, two_pole(F, 0.5, 1e5, 1e7))
    assert m.pm_deg == 180.0 and m.fc_hz is None and m.crossings == []


def test_several_crossings_take_the_least_margin():
    # a one-pole loop (fc 10 MHz, 90 deg) with a resonant peak of 60x at 200 MHz that lifts
    # |T| above 1 again: three crossings, the last with the least margin
    s = 1j * F / 200e6
    t = 1e3 / (1 + 1j * F / 1e4) * (1 + s + s ** 2) / (1 + s / 60 + s ** 2)
    m = phase_margin(F, t)
    assert len(m.crossings) == 3
    assert m.crossings[0][0] == pytest.approx(10e6, rel=0.005)
    assert m.pm_deg == pytest.approx(min(pm for _, pm in m.crossings))
    assert m.fc_hz > 200e6 and m.pm_deg < 60


def test_worst_margin_in_both_orders():
    a = phase_margin(F, two_pole(F, 300.0, 50e3, 20e6))     # 57.9 deg
    b = phase_margin(F, two_pole(F, 1000.0, 10e3, 3e6))     # 30.7 deg
    c = phase_margin(F, two_pole(F, 0.5, 1e5, 1e7))         # no crossover, 180
    for order in ([a, b, c], [c, b, a], [b, c, a]):
        w = worst_margin(order)
        assert w is b
    assert worst_margin([c, a]) is a and worst_margin([a, c]) is a
    # equal margins: the lower crossover, whatever the order
    lo, hi = Margin(60.0, 1e6, 30.0, [(1e6, 60.0)]), Margin(60.0, 5e6, 30.0, [(5e6, 60.0)])
    assert worst_margin([lo, hi]) is lo and worst_margin([hi, lo]) is lo
    with pytest.raises(MeasureError):
        worst_margin([])


# --- records that cannot be judged --------------------------------------------------

def test_no_crossover_inside_the_sweep_is_refused():
    with pytest.raises(MeasureError, match="top of the sweep"):
        phase_margin(F[:200], two_pole(F[:200], 1000.0, 1e4, 1e8))


def test_positive_feedback_or_reversed_sign_is_refused():
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(F, -two_pole(F, 300.0, 50e3, 20e6))


@pytest.mark.parametrize("bad", ["nan", "zero", "order", "short"])
def test_garbled_loop_gain_is_refused(bad):
    f, t = F.copy(), two_pole(F, 300.0, 50e3, 20e6)
    if bad == "nan":
        t[100] = np.nan
    elif bad == "zero":
        t[100] = 0
    elif bad == "order":
        f[[10, 11]] = f[[11, 10]]
    else:
        f, t = f[:2], t[:2]
    with pytest.raises(MeasureError):
        phase_margin(f, t)


def test_runs_that_are_not_the_probe_are_refused():
    t = two_pole(F, 300.0, 50e3, 20e6)
    pv, pi = probe_plots("cm", F, t)
    # voltage run without injection (the probe's ac magnitude never set)
    pv0 = (pv[0], pv[1], [pv[2][0], pv[2][1], pv[2][1], pv[2][3], pv[2][4]])
    with pytest.raises(MeasureError, match="no voltage injection"):
        tian_loop_gain(*probe_runs(_plots([pv0, pi]), "cm")[1:])
    # current run with the series source still at 1 V
    pi1 = (pi[0], pi[1], [pi[2][0], pi[2][1], pi[2][2] - 1, pi[2][3], pi[2][4]])
    with pytest.raises(MeasureError, match="not at 0"):
        tian_loop_gain(*probe_runs(_plots([pv, pi1]), "cm")[1:])
    # current run with nothing injected
    pi0 = (pi[0], pi[1], [pi[2][0], pi[2][1], pi[2][2], pi[2][3], 0 * pi[2][4]])
    with pytest.raises(MeasureError, match="no current injected"):
        tian_loop_gain(*probe_runs(_plots([pv, pi0]), "cm")[1:])
    # a run missing, or the two on other frequencies
    with pytest.raises(RawError, match="no complex plot"):
        probe_runs(_plots([pv]), "cm")
    pi2 = (pi[0], pi[1], [pi[2][0] * 1.01] + pi[2][1:])
    with pytest.raises(RawError, match="same frequencies"):
        probe_runs(_plots([pv, pi2]), "cm")


# --- command line ---------------------------------------------------------------------

def _gain_file(path, t_cm, t_fo):
    """A stability raw file: the comparator's common-mode loop (cc) and the cell's input loop (il)
    take the cell loop's gain, the comparator's input diode's loop (cl) the follower's, so every
    loop is judged on known gains."""
    write_plots(path, probe_plots("cm", F, t_cm) + probe_plots("fo", F, t_fo)
                + probe_plots("cc", F, t_cm) + probe_plots("cl", F, t_fo) + probe_plots("il", F, t_cm))


def _run(*args):
    r = subprocess.run([sys.executable, "-m", "measure", "stability", *args], cwd=ROOT,
                       capture_output=True, text=True)
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    return r, {k: float(v) for k, v in figs.items()}


def test_cli_worst_of_two_gains_in_both_orders(tmp_path):
    good, poor = (300.0, 50e3, 20e6), (1000.0, 10e3, 3e6)
    a, b = tmp_path / "g0.raw", tmp_path / "g30.raw"
    _gain_file(a, two_pole(F, *good), two_pole(F, *poor))   # cell loop good, follower poor
    _gain_file(b, two_pole(F, *poor), two_pole(F, *good))   # the other way round
    out = []
    for order in ((a, b), (b, a)):
        r, figs = _run("--raw", ",".join(map(str, order)))
        assert r.returncode == 0, r.stderr
        out.append(figs)
    assert out[0] == out[1]
    fc, pm = two_pole_margin(*poor)
    for loop in ("cell_cm", "follower", "comp_cm", "comp_ls", "input_loop"):
        assert out[0][f"{loop}_pm_deg"] == pytest.approx(pm, abs=0.2)
        assert out[0][f"{loop}_fc_mhz"] == pytest.approx(fc / 1e6, rel=0.005)
    assert set(out[0]) == {f"{loop}_{fig}" for loop in ("cell_cm", "follower", "comp_cm", "comp_ls",
                                                        "input_loop")
                           for fig in ("pm_deg", "fc_mhz", "dc_db")}
    assert out[0]["cell_cm_dc_db"] == pytest.approx(20 * np.log10(poor[0]), abs=0.1)


def test_cli_loop_gain_below_one_prints_180_and_says_so(tmp_path):
    raw = tmp_path / "g.raw"
    _gain_file(raw, two_pole(F, 0.5, 1e5, 1e7), two_pole(F, 300.0, 50e3, 20e6))
    r, figs = _run("--raw", str(raw))
    assert r.returncode == 0, r.stderr
    assert figs["cell_cm_pm_deg"] == 180.0 and "cell_cm_fc_mhz" not in figs
    assert "below 1" in r.stderr and "180" in r.stderr
    assert figs["follower_pm_deg"] == pytest.approx(two_pole_margin(300.0, 50e3, 20e6)[1], abs=0.2)


@pytest.mark.parametrize("kind, says", [("missing", "no such raw file"), ("truncated", "truncated"),
                                        ("no_follower", "no complex plot"), ("nan", "non-finite")])
def test_cli_garbled_or_missing_file_prints_no_figure(tmp_path, kind, says):
    good = tmp_path / "good.raw"
    _gain_file(good, two_pole(F, 300.0, 50e3, 20e6), two_pole(F, 300.0, 50e3, 20e6))
    bad = tmp_path / "bad.raw"
    if kind == "truncated":
        bad.write_bytes(good.read_bytes()[:-1000])
    elif kind == "no_follower":
        write_plots(bad, probe_plots("cm", F, two_pole(F, 300.0, 50e3, 20e6)))
    elif kind == "nan":
        _gain_file(bad, two_pole(F, 300.0, 50e3, 20e6), two_pole(F, 300.0, 50e3, 20e6))
        blob = bytearray(bad.read_bytes())
        at = blob.index(b"Binary:\n") + 8 + 16 * (5 * 50 + 2)    # v_ret of the 51st point
        blob[at:at + 8] = np.array([np.nan]).tobytes()
        bad.write_bytes(bytes(blob))
    r, figs = _run("--raw", f"{good},{bad}")
    assert r.returncode == 1 and r.stdout == ""
    last = r.stderr.strip().splitlines()[-1]
    assert "no figure" in last and says in last


def test_cli_prints_the_step_cross_check_beside(tmp_path):
    import math
    t = np.linspace(0, 9e-6, 9001)

    def step(t0, zeta, base, size):
        wn = 2 * math.pi * 3e6
        x = np.clip(t - t0, 0, None)
        wd = wn * math.sqrt(1 - zeta ** 2)
        r = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
        return base + size * np.where(t >= t0, r, 0.0)

    raw = tmp_path / "g.raw"
    tran = ("Transient Analysis", ["time", "icm", "v(s2)"],
            [t, step(3e-6, 0.5, 6e-6, 0.6e-6), step(6e-6, 0.7, 0.1, 0.01)])
    write_plots(raw, [p for tag in ("cm", "fo", "cc", "cl", "il")
                      for p in probe_plots(tag, F, two_pole(F, 300.0, 50e3, 20e6))] + [tran])
    r, figs = _run("--raw", str(raw), "--segments", "3e-6:5.9e-6,6e-6:9e-6")
    assert r.returncode == 0, r.stderr
    assert figs["cell_cm_pm_step_deg"] == pytest.approx(51.8, abs=1.0)     # zeta 0.5
    assert figs["follower_pm_step_deg"] == pytest.approx(65.2, abs=1.5)    # zeta 0.7
    assert figs["cell_cm_pm_deg"] == pytest.approx(two_pole_margin(300.0, 50e3, 20e6)[1], abs=0.2)
