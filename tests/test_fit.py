"""Tests of model/fit.py: fits on synthetic data with known answers, bad inputs refused."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from fit import FitError  # noqa: E402

NP5 = 5 * math.log(10) / 20  # 5 dB in nepers


# --- gain law ------------------------------------------------------------------------------

def exp_law(v, v0, vs, floor_db=0.0):
    """Gain in dB: floor_db up to v0, then falling by 1 neper per vs."""
    return floor_db - np.maximum(v - v0, 0.0) / vs * 20 / math.log(10)


@pytest.mark.parametrize("vs", [0.034, 0.068])
@pytest.mark.parametrize("floor_db", [0.0, -0.4])
def test_gain_knots_exponential(vs, floor_db):
    """An exponential law with a known V_S gives knots 5 dB * V_S apart from its corner V0,
    re the floor whatever the floor's level; V_S = 34 and 68 mV tell a factor of 2."""
    v = np.arange(0.2, 1.6, 0.005)
    v0 = 0.5813
    vg, floor = fit.gain_knots(v, exp_law(v, v0, vs, floor_db))
    assert floor == pytest.approx(floor_db, abs=1e-9)
    assert vg == pytest.approx(v0 + NP5 * vs * np.arange(8), abs=1e-4)
    assert fit.local_vs(vg) == pytest.approx(np.full(7, vs), rel=2e-3)


def test_gain_knots_steepening():
    """A law whose V_S grows segment by segment gives each segment's own V_S back, in order
    (VG[0] is the first segment's law extrapolated, so the first two segments are alike)."""
    vs = np.array([0.034, 0.034, 0.040, 0.046, 0.055, 0.070, 0.100])  # floor corner: first two alike
    knots = 0.6 + np.concatenate(([0.0], np.cumsum(vs * NP5)))
    v = np.arange(0.3, 1.3, 0.002)
    db = -5.0 * np.interp(v, knots, np.arange(8), left=0.0, right=np.nan)
    tail = v > knots[-1]
    db[tail] = -35.0 - (v[tail] - knots[-1]) / 0.1 * 8.686
    vg, _ = fit.gain_knots(v, db)
    assert vg == pytest.approx(knots, abs=3e-4)  # a kink inside a 2 mV step of the sweep
    assert fit.local_vs(vg) == pytest.approx(vs, rel=1e-2)


def test_gain_knots_refuses_short_sweep():
    """A sweep that stops at -28 dB has no -30 dB knot: refused, not extrapolated."""
    v = np.arange(0.2, 0.8, 0.005)
    with pytest.raises(FitError, match="never falls 30 dB"):
        fit.gain_knots(v, exp_law(v, 0.58, 0.068))  # 28 dB at the sweep's end


@pytest.mark.parametrize("bad", ["nan", "falling", "short"])
def test_gain_knots_refuses_garbled(bad):
    v = np.arange(0.2, 1.6, 0.005)
    g = exp_law(v, 0.58, 0.034)
    if bad == "nan":
        g[40] = np.nan
    elif bad == "falling":
        v = v[::-1]
    else:
        v, g = v[:5], g[:5]
    with pytest.raises(FitError):
        fit.gain_knots(v, g)


# --- comparator --------------------------------------------------------------------------

def pwl_attack(io, k_p, k_n, a_p, a_n, i_att):
    return np.where(io >= 0, np.clip(a_p * (io - k_p), 0, i_att),
                    np.clip(a_n * (-io - k_n), 0, i_att))


@pytest.mark.parametrize("swap", [False, True])
def test_comparator_fit_piecewise_linear(swap):
    """A piecewise-linear attack current gives K and A of each polarity back; the polarities
    are told apart (unequal values in both orders)."""
    k_p, k_n, a_p, a_n = 0.9e-6, 1.1e-6, 25.0, 50.0
    if swap:
        k_p, k_n, a_p, a_n = k_n, k_p, a_n, a_p
    io = np.arange(-3e-6, 3e-6 + 1e-12, 5e-9)
    c = fit.comparator_fit(io, pwl_attack(io, k_p, k_n, a_p, a_n, 3e-6))
    assert c["k_p"] == pytest.approx(k_p, rel=1e-3)
    assert c["k_n"] == pytest.approx(k_n, rel=1e-3)
    assert c["a_p"] == pytest.approx(a_p, rel=1e-3)
    assert c["a_n"] == pytest.approx(a_n, rel=1e-3)
    assert c["i_att"] == pytest.approx(3e-6, rel=1e-6)


def test_comparator_fit_refuses_unsaturated():
    io = np.arange(-1.5e-6, 1.5e-6, 5e-9)
    with pytest.raises(FitError, match="not saturated"):
        fit.comparator_fit(io, pwl_attack(io, 0.9e-6, 0.9e-6, 2.0, 2.0, 3e-6))


def test_comparator_fit_refuses_one_sided_sweep():
    io = np.arange(0.1e-6, 3e-6, 5e-9)
    with pytest.raises(FitError, match="through zero"):
        fit.comparator_fit(io, pwl_attack(io, 0.9e-6, 0.9e-6, 25, 25, 3e-6))


# --- delay and preset --------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_threshold_delay(sign):
    """Output ramps through K at 1.05 us; the attack current reaches half at 1.05 us + 80 ns.
    Only the polarity asked for counts."""
    t = np.arange(0, 4e-6, 1e-9)
    io = sign * np.clip((t - 1e-6) / 100e-9, 0, 1) * 2e-6           # crosses 1 uA at 1.05 us
    ia = np.clip((t - 1.05e-6 - 80e-9) / 20e-9 + 0.5, 0, 1) * 3e-6  # half at +80 ns
    assert fit.threshold_delay(t, io, ia, 1e-6, 3e-6, sign) == pytest.approx(80e-9, abs=1e-9)
    with pytest.raises(FitError, match="never crosses"):
        fit.threshold_delay(t, io, ia, 1e-6, 3e-6, -sign)


def test_preset_fit():
    t = np.arange(0, 1.5e-6, 1e-9)
    v = np.where(t < 0.1e-6, 1.8, 0.85 + (1.8 - 0.85) * np.exp(-(t - 0.1e-6) / 40e-9))
    v_p, tau = fit.preset_fit(t, v, 0.1e-6, 1.09e-6, 1.8)
    assert v_p == pytest.approx(0.85, abs=1e-4)
    assert tau == pytest.approx(40e-9, abs=1.5e-9)


# --- inputs --------------------------------------------------------------------------------

def test_read_record_missing_and_garbled(tmp_path):
    with pytest.raises(FitError, match="no model record"):
        fit.read_record(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(FitError):
        fit.read_record(bad)
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{k * 1e-9} 0 0\n" for k in range(10)))
    with pytest.raises(FitError, match="shape"):
        fit.read_record(short)


def test_log_values():
    log = "noise\nFIT i_rel 1.40916E-07\nFIT c_int 2.04E-11\n"
    v = fit.log_values(log, ["i_rel", "c_int"])
    assert v == {"i_rel": pytest.approx(1.40916e-07), "c_int": pytest.approx(2.04e-11)}
    with pytest.raises(FitError, match="no value for i_boost"):
        fit.log_values(log, ["i_boost"])
    with pytest.raises(FitError, match="garbled"):
        fit.log_values("FIT i_rel 1.4E-07x\n", ["i_rel"])


def test_raw_missing(tmp_path):
    with pytest.raises(fit.MeasureError):
        fit.raw_vectors(tmp_path / "none.raw", "vv")


def test_spice_pwl():
    text = "VENB enb 0 pwl(0 0 0.1u 0 0.102u {vdd})\nVAMP amp 0 pwl(0 1.7783u 30u 31.623u)\n"
    t, v = fit.deck_pwl(text, "VENB", {"vdd": 1.62})
    assert t == pytest.approx([0, 0.1e-6, 0.102e-6])
    assert v == pytest.approx([0, 0, 1.62])
    t, v = fit.deck_pwl(text, "VAMP")
    assert v == pytest.approx([1.7783e-6, 31.623e-6])
    with pytest.raises(FitError):
        fit.deck_pwl(text, "VBST")
    with pytest.raises(FitError):
        fit.deck_pwl(text, "VENB")  # {vdd} unknown


def test_attack_time_of_known_envelope():
    """The measure's settle function on a record with a known envelope: 1 + 17 exp(-x/tau)
    enters +2 dB at tau ln(17/(10^0.1 - 1)) after the event (as tests/test_measure.py)."""
    tau, t_ev = 2e-6, 30e-6
    t = np.arange(0, 70e-6, 2e-9)
    x = np.maximum(t - t_ev, 0)
    amp = np.where(t < t_ev, 1e-6, 1e-6 * (1 + 17 * np.exp(-x / tau)))
    y = amp * np.sin(2 * np.pi * 500e3 * t)
    want = tau * math.log(17 / (10 ** 0.1 - 1))
    assert fit.attack_time(t, y, t_ev) == pytest.approx(want, rel=0.08)


def test_params_svh_lists_every_parameter():
    """The override list names every parameter once, arrays as '{...} in order."""
    p = {k: 1.0 for k in fit.PARAM_ORDER}
    p["VG"] = np.linspace(0.5, 0.9, 8)
    p["K_P"] = np.array([0.9e-6, 1.0e-6, 1.1e-6])
    text = fit.params_svh(p, "tt")
    for k in fit.PARAM_ORDER:
        assert text.count(f".{k}(") == 1
    assert ".K_P('{9.000000e-07, 1.000000e-06, 1.100000e-06})" in text
    assert ".VG('{0.500000, " in text


def test_time_or_refusal_gives_time_or_none():
    # a 500 kHz tone at the knee whose amplitude jumps to 4x at 10 us and decays back with a
    # 2 us time constant: within 2 dB (1.259x) after 2 us * ln(3/0.259) = 4.9 us; the same
    # record with the tone unchanged (no step): the settle measure refuses, giving None
    t = np.arange(0, 60e-6, 5e-9)
    amp = np.where(t < 10e-6, 0.5e-6, 1e-6 * (1 + 3 * np.exp(-(t - 10e-6) / 2e-6)))
    y = amp * np.sin(2 * np.pi * 500e3 * t)
    got = fit.time_or_refusal(t, y, 10e-6, "attack", "test")
    assert got is not None and 3.5e-6 < got < 6.5e-6
    flat = 1e-6 * np.sin(2 * np.pi * 500e3 * t)
    assert fit.time_or_refusal(t, flat, 10e-6, "attack", "test") is None


def test_time_or_refusal_raises_on_fit_error(monkeypatch):
    def broken(*a, **k):
        raise fit.FitError("garbled")
    monkeypatch.setattr(fit, "attack_time", broken)
    with pytest.raises(fit.FitError):
        fit.time_or_refusal(np.zeros(3), np.zeros(3), 0.0, "attack", "test")
