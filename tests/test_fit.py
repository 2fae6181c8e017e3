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

def two_part(x, k, a, k_s, a_s, i_att):
    return np.clip(np.maximum(a * (x - k), a_s * (x - k_s)), 0, i_att)


# each polarity (K, A, K_S, A_S): the parts meet at 20 % of I_att = 3 uA
LAW_P = (0.9e-6, 2.0, 1.15e-6, 8.0)    # meet at 1.2 uA, 0.6 uA
LAW_N = (0.95e-6, 3.0, 1.1375e-6, 12.0)  # meet at 1.15 uA, 0.6 uA


def pwl_attack(io, law_p, law_n, i_att):
    return np.where(io >= 0, two_part(io, *law_p, i_att), two_part(-io, *law_n, i_att))


@pytest.mark.parametrize("swap", [False, True])
def test_comparator_fit_two_parts(swap):
    """A two-part attack current gives each part's threshold and gain back, each polarity its
    own (unequal values in both orders), and the 10-90 % slope of the whole rise."""
    law_p, law_n = (LAW_N, LAW_P) if swap else (LAW_P, LAW_N)
    io = np.arange(-3e-6, 3e-6 + 1e-12, 2e-9)
    c = fit.comparator_fit(io, pwl_attack(io, law_p, law_n, 3e-6))
    for tag, law in (("p", law_p), ("n", law_n)):
        k, a, k_s, a_s = law
        assert c[f"k_{tag}"] == pytest.approx(k, rel=1e-3)
        assert c[f"a_{tag}"] == pytest.approx(a, rel=1e-3)
        assert c[f"ks_{tag}"] == pytest.approx(k_s, rel=1e-3)
        assert c[f"as_{tag}"] == pytest.approx(a_s, rel=1e-3)
        # 10 % (0.3 uA) on the proportional part, 90 % (2.7 uA) on the steep one
        x10, x90 = k + 0.3e-6 / a, k_s + 2.7e-6 / a_s
        assert c[f"ac_{tag}"] == pytest.approx(2.4e-6 / (x90 - x10), rel=2e-3)
    assert c["i_att"] == pytest.approx(3e-6, rel=1e-6)


def test_comparator_fit_one_part_is_not_two():
    """One proportional line to I_att has no steep part: refused, not read as one."""
    io = np.arange(-3e-6, 3e-6 + 1e-12, 2e-9)
    one = (0.9e-6, 5.0, 0.9e-6, 5.0)
    with pytest.raises(FitError, match="not steeper"):
        fit.comparator_fit(io, pwl_attack(io, one, LAW_N, 3e-6))


def test_comparator_fit_refuses_a_break_outside_the_gap():
    """Parts that meet at 50 % of I_att (above the steep line's window) are refused."""
    io = np.arange(-3e-6, 3e-6 + 1e-12, 2e-9)
    late = (0.9e-6, 2.0, 1.65e-6 - 1.5e-6 / 8.0, 8.0)  # meet at 1.65 uA, 1.5 uA
    with pytest.raises(FitError, match="meet at"):
        fit.comparator_fit(io, pwl_attack(io, LAW_P, late, 3e-6))


def test_comparator_fit_refuses_unsaturated():
    io = np.arange(-1.5e-6, 1.5e-6, 5e-9)
    with pytest.raises(FitError, match="not saturated"):
        slow = (0.9e-6, 1.0, 1.0e-6, 2.0)  # 1 uA at 1.5 uA of output
        fit.comparator_fit(io, pwl_attack(io, slow, slow, 3e-6))


def test_comparator_fit_refuses_one_sided_sweep():
    io = np.arange(0.1e-6, 3e-6, 5e-9)
    with pytest.raises(FitError, match="through zero"):
        fit.comparator_fit(io, pwl_attack(io, LAW_P, LAW_N, 3e-6))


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


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_release_delay(sign):
    """Output falls through K at 3.05 us after a pulse; the attack current falls through half
    at 3.05 us + 50 ns, not at its rise. Only the polarity asked for counts, and an attack
    that never ends fails."""
    t = np.arange(0, 5e-6, 1e-9)
    io = sign * (np.clip((t - 1e-6) / 100e-9, 0, 1) - np.clip((t - 3e-6) / 100e-9, 0, 1)) * 2e-6
    rise = np.clip((t - 1.05e-6 - 80e-9) / 20e-9 + 0.5, 0, 1)
    fall = np.clip((3.05e-6 + 50e-9 - t) / 20e-9 + 0.5, 0, 1)
    ia = np.minimum(rise, fall) * 3e-6
    assert fit.release_delay(t, io, ia, 1e-6, 3e-6, sign, t_from=2e-6) == \
        pytest.approx(50e-9, abs=1e-9)
    assert fit.threshold_delay(t, io, ia, 1e-6, 3e-6, sign) == pytest.approx(80e-9, abs=1e-9)
    with pytest.raises(FitError, match="never falls through the threshold"):
        fit.release_delay(t, io, ia, 1e-6, 3e-6, -sign, t_from=2e-6)
    with pytest.raises(FitError, match="never falls through half"):
        fit.release_delay(t, io, rise * 3e-6, 1e-6, 3e-6, sign, t_from=2e-6)


def test_cm_loop_linear_and_overload():
    """Inside the class-A range the output is x and the mean stays at I_O; a step to 3 I_O
    first gives (I_O + x)/2, then x/2 once the loop has shut the bias off, and after the step
    the mean stays near zero while the loop's state recovers."""
    t = np.arange(0, 5e-6, 2e-9)
    i_o = 3e-6
    small = 0.5 * i_o * np.sin(2 * np.pi * 5e5 * t)
    io, cm = fit.cm_loop(t, small, i_o, 5e6)
    assert io == pytest.approx(small, abs=1e-15)
    assert cm == pytest.approx(np.full_like(t, i_o))
    x = np.where((t > 1e-6) & (t <= 3e-6), 3 * i_o, 0.0)
    io, cm = fit.cm_loop(t, x, i_o, 5e6)
    j = np.searchsorted(t, 1.002e-6)
    assert io[j] == pytest.approx(2 * i_o, rel=0.01)
    assert io[np.searchsorted(t, 2.9e-6)] == pytest.approx(1.5 * i_o)
    assert cm[np.searchsorted(t, 3.1e-6)] < 0.01 * i_o
    assert cm[-1] == pytest.approx(i_o, rel=0.01)


@pytest.mark.parametrize("w_cm", [2e6, 3e7])
def test_cm_loop_fit_recovers_its_rate(w_cm):
    """The fit gives back the rate of a record made by the same equations, and a slower loop
    is not read as a faster one."""
    t = np.arange(0, 5e-6, 2e-9)
    i_o = 2.8e-6
    x = np.where((t > 1e-6) & (t <= 3e-6), 3 * i_o, 0.0)
    io, cm = fit.cm_loop(t, x, i_o, w_cm)
    assert fit.cm_loop_fit(t, io, cm, x, i_o) == pytest.approx(w_cm, rel=0.02)


def test_cm_loop_fit_refuses_no_overload_and_garbled():
    t = np.arange(0, 5e-6, 2e-9)
    i_o = 2.8e-6
    x = np.where((t > 1e-6) & (t <= 3e-6), 0.5 * i_o, 0.0)
    io, cm = fit.cm_loop(t, x, i_o, 5e6)
    with pytest.raises(FitError, match="common mode"):
        fit.cm_loop_fit(t, io, cm, x, i_o)
    x = np.where((t > 1e-6) & (t <= 3e-6), 3 * i_o, 0.0)
    io, cm = fit.cm_loop(t, x, i_o, 5e6)
    with pytest.raises(FitError, match="unequal"):
        fit.cm_loop_fit(t, io[:-1], cm, x, i_o)
    cm[100] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit.cm_loop_fit(t, io, cm, x, i_o)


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


# --- comparator sweep as a transient -------------------------------------------------------

def swept_record(law_p, law_n, i_att, lag=0.0, step=20e-9):
    """The sweep's output current and an attack current that follows the static law LAG
    seconds late (a pure delay)."""
    tw, uw, passes = fit.sweep_waypoints()
    t = np.arange(0.0, tw[-1], step)
    io = np.interp(t, tw, uw)
    late = np.interp(t - lag, tw, uw)
    return t, io, pwl_attack(late, law_p, law_n, i_att), passes


def test_sweep_waypoints():
    """Four passes in order (positive up and down, negative up and down), each crossing the
    slow band in CMP_T_SLOW and reaching +-CMP_OUT."""
    t, u, passes = fit.sweep_waypoints()
    assert np.all(np.diff(t) > 0)
    assert [(s, r) for _, _, s, r in passes] == [(1, True), (1, False), (-1, True), (-1, False)]
    assert u.max() == pytest.approx(fit.CMP_OUT) and u.min() == pytest.approx(-fit.CMP_OUT)
    lo, hi = fit.CMP_BAND
    for t0, t1, s, _ in passes:
        m = (t >= t0) & (t <= t1)
        x = np.interp(np.linspace(t0, t1, 20001), t[m], s * u[m])
        inside = np.count_nonzero((x > lo) & (x < hi)) / x.size * (t1 - t0)
        assert inside == pytest.approx(fit.CMP_T_SLOW, rel=1e-3)
    with pytest.raises(FitError, match="band"):
        fit.sweep_waypoints(band=(1.3e-6, 1.2e-6))


@pytest.mark.parametrize("swap", [False, True])
def test_static_curve_cancels_lag(swap):
    """An attack current 0.5 us late (6.25 nA of output current in the band) shifts each
    pass's curve by as much, the rising pass up and the falling one down; the mean of the
    two passes gives each polarity's law back, unequal values in both orders."""
    law_p, law_n = (LAW_N, LAW_P) if swap else (LAW_P, LAW_N)
    t, io, ia, passes = swept_record(law_p, law_n, 3e-6, lag=0.5e-6)
    x, y = fit.static_curve(t, io, ia, passes)
    assert np.all(np.diff(x) > 0) and x[0] < 0 < x[-1]
    c = fit.comparator_fit(x, y)
    for tag, law in (("p", law_p), ("n", law_n)):
        assert c[f"k_{tag}"] == pytest.approx(law[0], abs=0.5e-9)
        assert c[f"a_{tag}"] == pytest.approx(law[1], rel=5e-3)
        assert c[f"ks_{tag}"] == pytest.approx(law[2], abs=0.5e-9)
        assert c[f"as_{tag}"] == pytest.approx(law[3], rel=5e-3)
    assert c["i_att"] == pytest.approx(3e-6, rel=1e-6)
    fit.band_check(c)
    # the rising passes alone read the threshold late
    rising = [p for p in passes if p[3]]
    both = [(p[0], p[1], p[2], not p[3]) for p in rising]
    c_up = fit.comparator_fit(*fit.static_curve(t, io, ia, rising + both))
    rate = (fit.CMP_BAND[1] - fit.CMP_BAND[0]) / fit.CMP_T_SLOW
    assert c_up["k_p"] - law_p[0] == pytest.approx(0.5e-6 * rate, abs=1e-9)


def test_static_curve_refuses_missing_pass():
    t, io, ia, passes = swept_record(LAW_P, LAW_N, 3e-6)
    half = t < passes[2][0]  # the record stops before the negative passes
    with pytest.raises(FitError, match="negative rising pass holds 0 points"):
        fit.static_curve(t[half], io[half], ia[half], passes)
    with pytest.raises(FitError, match="1 passes, want 2"):
        fit.static_curve(t, io, ia, passes[:3])
    ia[100] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit.static_curve(t, io, ia, passes)


@pytest.mark.parametrize("k_n, ks_n", [(0.45e-6, 0.95e-6), (0.95e-6, 1.8e-6)])
def test_band_check_refuses_a_rise_outside_the_band(k_n, ks_n):
    """A threshold below the band, or a steep part that reaches I_att above it, is refused."""
    c = {"k_p": 0.9e-6, "ks_p": 1.15e-6, "as_p": 8.0, "k_n": k_n, "ks_n": ks_n, "as_n": 8.0,
         "i_att": 3e-6}
    with pytest.raises(FitError, match="n polarity"):
        fit.band_check(c)
    c["k_n"], c["ks_n"] = 0.95e-6, 1.15e-6
    fit.band_check(c)


def test_hold_time():
    """The attack falls through 1 % of I_att at 7.4 us and FIRE through VDD/2 at 13.4 us:
    6 us. Earlier attacks and FIRE's rise do not count; FIRE that never falls is refused."""
    t = np.arange(0.0, 20e-6, 5e-9)
    ia = 3e-6 * (((t > 1e-6) & (t < 3e-6)) | ((t > 5e-6) & (t < 7e-6))).astype(float)
    ia += np.where(t >= 7e-6, 3e-6 * np.exp(-(t - 7e-6) / 0.4e-6 * math.log(100)), 0.0)
    fire = np.where((t > 1.1e-6) & (t < 13.4e-6), 1.8, 0.0)
    fire = np.convolve(fire, np.ones(5) / 5, mode="same")
    assert fit.hold_time(t, ia, fire, 3e-6, 1.8, t_from=7e-6) == pytest.approx(6e-6, abs=10e-9)
    with pytest.raises(FitError, match="never falls"):
        fit.hold_time(t, ia, np.full_like(t, 1.8), 3e-6, 1.8, t_from=7e-6)
    with pytest.raises(FitError, match="not high"):
        fit.hold_time(t, ia, fire, 3e-6, 1.8, t_from=15e-6)


# --- decks -----------------------------------------------------------------------------------

MACRO = """* trokel_agc: test macro
.subckt trokel_agc VDD VSS INP INN OUTP OUTN IBC IBT IKNEE EN_BIAS EN_LOOP PRESET BOOST
xcmp RP RN IK IA VINT FIRE PRESET EN_LOOP VDD VSS trokel_comparator
xint VINT IR BOOST FIRE PRESET FLOOR PREF EN_BIAS VDD VSS trokel_integrator
.ends trokel_agc
"""


class FakeEnv:
    vdd = 1.62

    def preamble(self, title):
        return f"* {title}\n"


def fake_root(tmp_path, monkeypatch, macro=MACRO):
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / "trokel_agc.sp").write_text(macro)
    (tmp_path / "benches" / "lib").mkdir(parents=True, exist_ok=True)
    (tmp_path / "benches" / "lib" / "fixtures.sp").write_text("* fixtures\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)


def test_open_macro_cuts_the_integrators_fire(tmp_path, monkeypatch):
    """The integrator's FIRE pin becomes the port FIRE_IN; the comparator keeps driving FIRE."""
    fake_root(tmp_path, monkeypatch)
    lines = fit.open_macro().splitlines()
    assert lines[0].endswith("BOOST VINT FIRE_IN")
    assert lines[1].split()[6] == "FIRE"
    assert lines[2].split()[4] == "FIRE_IN" and "FIRE" not in lines[2].split()
    with pytest.raises(FitError, match="no single pin SLOW of xint"):
        fit.open_macro((("xint", "SLOW"),))
    fake_root(tmp_path, monkeypatch, MACRO.replace("xint VINT IR BOOST FIRE",
                                                   "xint VINT IR BOOST FX"))
    with pytest.raises(FitError, match="no single pin FIRE of xint"):
        fit.open_macro()
    fake_root(tmp_path, monkeypatch, "* garbled\n.subckt other A B\n.ends\n")
    with pytest.raises(FitError, match="no subcircuit"):
        fit.open_macro()


def test_open_bench_mixer_dc_coupled(tmp_path, monkeypatch):
    """The mixer's 100 kOhm stays DC-coupled (tdc = 1 s) in every block run; FIRE_IN has its
    own source and port."""
    fake_root(tmp_path, monkeypatch)
    text = fit.open_bench(FakeEnv())
    assert "xmix inp inn amp vmix trokel_mixer tdc=1\n" in text
    assert "VFIRE_IN fire_in 0 0\n" in text
    assert "bst vint fire_in trokel_agc_vint" in text


def test_deck_release_cases(tmp_path, monkeypatch):
    """Each case sets its sources (vdd read as the corner's supply), runs an operating point,
    echoes its current and sets the sources back; then the hold on the floor."""
    fake_root(tmp_path, monkeypatch)
    text = fit.deck_release(FakeEnv(), 0.714, 0.48)
    ctl = text[text.index(".control"):]
    assert ctl.index("alter VFIRE_IN dc = 1.62") < ctl.index('echo "FIT i_slow $&i_slow"') < \
        ctl.index("alter VFIRE_IN dc = 0") < ctl.index('echo "FIT i_fast $&i_fast"') < \
        ctl.index("alter VBST dc = 1.62") < ctl.index('echo "FIT i_boost $&i_boost"') < \
        ctl.index("alter VINT dc = 0.480000") < ctl.index('echo "FIT i_hold $&i_hold"')
    boost = ctl[ctl.index('echo "FIT i_fast'):ctl.index('echo "FIT i_boost')]
    assert "alter VFIRE_IN dc = 1.62" in boost
    assert ctl.count("\nop\n") == 4
    assert 'echo "FIT floor_mid $&flo"' in ctl and 'echo "FIT c_int $&cint"' in ctl
    assert ctl.index('echo "FIT floor_low $&flo"') < ctl.index("ac lin")


def test_release_check():
    """Either order of the slow and fast currents is taken as measured; a boost below either
    of them, a current below 10 nA or a C_INT out of range is refused."""
    p = {"I_SLOW": 70e-9, "I_FAST": 350e-9, "I_BOOST": 1.05e-6, "C_INT": 20e-12}
    fit.release_check(p)
    fit.release_check({**p, "I_SLOW": 350e-9, "I_FAST": 70e-9})
    fit.release_check({**p, "I_FAST": 70e-9})
    for bad in ({"I_BOOST": 300e-9}, {"I_FAST": 1.1e-6}, {"I_SLOW": 5e-9},
                {"C_INT": 2e-10}, {"I_BOOST": float("nan")}):
        with pytest.raises(FitError, match="out of order or range"):
            fit.release_check({**p, **bad})


def test_main_refuses_unknown_run():
    assert fit.main(["compress"]) == 2
    assert fit.main(["attack", "release"]) == 2


def test_main_outside_signoff_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert fit.main(["release"]) == 1


def test_loop_figures_known_droop():
    """A law of V_S = 50 mV throughout, 70 nA (the slow release) on 20 pF: 0.608 dB a
    half-cycle at every gain; the comparator constants held across gains give one overshoot
    and one slope."""
    law = {"K_P": 0.95e-6, "K_N": 0.93e-6, "A_P": 2.1, "A_N": 2.6, "KS_P": 1.15e-6,
           "KS_N": 1.12e-6, "AS_P": 8.3, "AS_N": 10.5, "I_ATT": 2.9e-6}
    p = {"VG": 0.6 + 0.05 * NP5 * np.arange(8), "I_SLOW": 70e-9, "I_FAST": 350e-9,
         "C_INT": 20e-12, **{k: np.full(4, v) for k, v in law.items()}}
    f = dict(fit.loop_figures(p))
    for g in (0, 10, 20, 30):
        assert f[f"droop{g}_db"] == pytest.approx(0.5 * 1.21602455, rel=1e-6)
        assert f[f"overshoot{g}_na"] == pytest.approx(f["overshoot0_na"], rel=1e-9)
        assert f[f"kick_slope{g}"] == pytest.approx(f["kick_slope0"], rel=1e-9)
    assert 0 < f["overshoot0_na"] < 200 and 0.1 < f["kick_slope0"] < 5


def test_sweep_taken():
    """The gain sweep stops early: its first n points are kept, a count out of range or not
    whole is refused."""
    v, g = np.arange(0.3, 1.5, 0.01), np.zeros(120)
    vv, gg = fit.sweep_taken(v, g, 63.0)
    assert vv.size == 63 and vv[-1] == pytest.approx(0.92)
    for n in (9.0, 121.0, 62.5, float("nan")):
        with pytest.raises(FitError, match="reports"):
            fit.sweep_taken(v, g, n)
