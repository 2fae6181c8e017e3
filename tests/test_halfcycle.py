"""Tests of model/halfcycle.py: droop, kick and their balance with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import halfcycle as hc  # noqa: E402
from halfcycle import LoopError  # noqa: E402

NP5 = 5 * math.log(10) / 20  # 5 dB in nepers


# --- law and droop -----------------------------------------------------------------------

def test_vs_at_gain_segments():
    """Each 5 dB segment with its own V_S: 0 dB takes the first, a knot the mean of its two,
    -30 dB the mean of the last two; the order of unequal segments is kept."""
    vs = np.array([0.030, 0.040, 0.050, 0.060, 0.070, 0.080, 0.120])
    vg = 0.6 + np.concatenate(([0.0], np.cumsum(vs * NP5)))
    assert hc.vs_at_gain(vg, 0.0) == pytest.approx(0.030)
    assert hc.vs_at_gain(vg, -10.0) == pytest.approx(0.045)
    assert hc.vs_at_gain(vg, -12.5) == pytest.approx(0.050)
    assert hc.vs_at_gain(vg, -30.0) == pytest.approx(0.100)
    assert hc.vs_at_gain(vg, -35.0) == pytest.approx(0.120)
    assert hc.vint_at_gain(vg, -5.0) == pytest.approx(vg[1])


def test_vs_at_gain_refuses_bad_law():
    vg = 0.6 + 0.02 * np.arange(8)
    with pytest.raises(LoopError, match="outside"):
        hc.vs_at_gain(vg, -40.0)
    with pytest.raises(LoopError, match="outside"):
        hc.vint_at_gain(vg, 1.0)
    with pytest.raises(LoopError, match="rising"):
        hc.vs_at_gain(vg[::-1], -10.0)
    bad = vg.copy()
    bad[3] = np.nan
    with pytest.raises(LoopError):
        hc.vs_at_gain(bad, -10.0)


def test_droop_known():
    """140 nA for 1 us on 20 pF is 7 mV; on V_S = 50 mV that is 0.14 Np = 1.216 dB."""
    assert hc.droop_db(140e-9, 20e-12, 0.050) == pytest.approx(0.14 * 8.685889638, rel=1e-9)
    assert hc.droop_db(70e-9, 20e-12, 0.050) == pytest.approx(0.5 * 1.21602455, rel=1e-6)
    with pytest.raises(LoopError):
        hc.droop_db(-140e-9, 20e-12, 0.050)
    with pytest.raises(LoopError):
        hc.droop_db(140e-9, 20e-12, float("nan"))


def test_const_at_gain():
    c = [1.0, 2.0, 4.0, 8.0]
    assert hc.const_at_gain(c, 0.0) == 1.0
    assert hc.const_at_gain(c, -10.0) == pytest.approx(1.5)
    assert hc.const_at_gain(c, -27.5) == pytest.approx(6.0)
    assert hc.const_at_gain(c, -35.0) == 8.0
    assert hc.const_at_gain(c, 3.0) == 1.0
    with pytest.raises(LoopError):
        hc.const_at_gain([1.0, 2.0], -10.0)


# --- kick --------------------------------------------------------------------------------

LAW = (0.95e-6, 2.1, 1.15e-6, 8.3, 2.9e-6)   # the parts meet at 1.2016 uA, 0.528 uA
ONE = (0.95e-6, 28.0, 0.95e-6, 28.0, 2.9e-6)  # one proportional part to I_att


def charge_by_quadrature(p, law, period=2e-6):
    w = 2 * math.pi / period
    kinks = [math.asin(x / p) for x, _ in hc.law_ramps(law) if x < p]
    kinks += [math.pi - x for x in kinks]
    return quad(lambda th: float(hc.attack_current(p * math.sin(th), law)), 0, math.pi,
                epsabs=0.0, epsrel=1e-10, limit=200, points=kinks)[0] / w


def test_law_ramps_two_parts():
    """Kinks at K, where the parts meet and where the steep part reaches I_att; the ramps
    add back to the law at every point."""
    ramps = hc.law_ramps(LAW)
    x_meet = (2.1 * 0.95e-6 - 8.3 * 1.15e-6) / (2.1 - 8.3)
    want = [(0.95e-6, 2.1), (x_meet, 6.2), (1.15e-6 + 2.9e-6 / 8.3, -8.3)]
    assert [x for x, _ in ramps] == pytest.approx([x for x, _ in want], rel=1e-9)
    assert [s for _, s in ramps] == pytest.approx([s for _, s in want], rel=1e-9)
    x = np.linspace(0, 3e-6, 301)
    total = sum(s * np.maximum(x - k, 0) for k, s in ramps)
    assert total == pytest.approx(hc.attack_current(x, LAW), abs=1e-15)
    assert hc.attack_current(1.1e-6, LAW) == pytest.approx(2.1 * 0.15e-6)
    assert hc.attack_current(1.3e-6, LAW) == pytest.approx(8.3 * 0.15e-6)


def test_law_ramps_refuses_bad_law():
    with pytest.raises(LoopError):
        hc.law_ramps((0.95e-6, 0.0, 1.15e-6, 8.3, 2.9e-6))
    with pytest.raises(LoopError):
        hc.law_ramps((0.95e-6, 2.1, 1.15e-6, 8.3, float("nan")))
    with pytest.raises(LoopError, match="kink"):
        hc.law_ramps((-0.1e-6, 2.1, 1.15e-6, 8.3, 2.9e-6))


def test_lobe_charge_limits():
    """K = 0, one part, no saturation: A times the mean of a half sine (2P/w). Far past
    saturation: I_att for the whole half period. Below K: none."""
    w = 2 * math.pi / 2e-6
    assert hc.lobe_charge(1e-6, (0.0, 30.0, 0.0, 30.0, 1.0)) == \
        pytest.approx(30 * 2e-6 / w, rel=1e-12)
    assert hc.lobe_charge(1.0, LAW) == pytest.approx(2.9e-6 * 1e-6, rel=1e-4)
    assert hc.lobe_charge(0.9e-6, LAW) == 0.0


@pytest.mark.parametrize("law", [LAW, ONE])
@pytest.mark.parametrize("p", [1.02e-6, 1.08e-6, 1.25e-6, 1.6e-6, 3e-6])
def test_lobe_charge_and_slope_against_quadrature(p, law):
    assert hc.lobe_charge(p, law) == pytest.approx(charge_by_quadrature(p, law), rel=1e-6)
    dp = 1e-12
    num = (hc.lobe_charge(p + dp, law) - hc.lobe_charge(p - dp, law)) / (2 * dp)
    assert hc.lobe_charge_slope(p, law) == pytest.approx(num, rel=1e-4)


def test_kick_is_mean_of_polarities():
    """Unequal polarities in both orders give the same mean kick."""
    pos, neg = LAW, (0.93e-6, 2.6, 1.12e-6, 10.5, 2.9e-6)
    a = hc.kick_db(1.05e-6, [pos, neg], 20e-12, 0.05)
    b = hc.kick_db(1.05e-6, [neg, pos], 20e-12, 0.05)
    want = 8.685889638 * 0.5 * (charge_by_quadrature(1.05e-6, pos) +
                                charge_by_quadrature(1.05e-6, neg)) / (20e-12 * 0.05)
    assert a == pytest.approx(want, rel=1e-6)
    assert b == pytest.approx(want, rel=1e-6)


def test_comparator_at_reads_both_polarities():
    """Each polarity's own constants, in the law's order, interpolated in dB."""
    f = {"K_P": [1.0, 1.0, 1.0, 2.0], "A_P": [2.0] * 4, "KS_P": [3.0] * 4, "AS_P": [4.0] * 4,
         "K_N": [5.0] * 4, "A_N": [6.0] * 4, "KS_N": [7.0] * 4, "AS_N": [8.0] * 4,
         "I_ATT": [9.0] * 4}
    assert hc.comparator_at(f, -27.5) == [(1.5, 2.0, 3.0, 4.0, 9.0), (5.0, 6.0, 7.0, 8.0, 9.0)]


def test_kick_slope_db_known():
    """No threshold and no cap: the kick grows as P, so its slope in dB of gain per dB of
    peak is k / 8.686 (0.07 at a kick of 0.608 dB); with a threshold K the lobe's charge
    grows as 2 A (sqrt(P^2 - K^2) - K acos(K/P)) / w, checked at P = 1.2 K."""
    lin = [(0.0, 2.0, 0.0, 2.0, 1.0)] * 2
    c, vs = 20e-12, 0.05
    d = hc.droop_db(70e-9, c, vs)
    p = hc.equilibrium_peak(d, lin, c, vs)
    assert p == pytest.approx(70e-9 * 1e-6 / (2.0 * 2 / (math.pi * 1e6)), rel=1e-9)
    assert hc.kick_slope_db(p, lin, c, vs) == pytest.approx(d / 8.685889638, rel=1e-9)
    k, a, w = 1e-6, 2.0, math.pi * 1e6
    thr = [(k, a, k, a, 1.0)] * 2
    p = 1.2e-6
    q = 2 * a * (math.sqrt(p * p - k * k) - k * math.acos(k / p)) / w
    dq = 2 * a * math.sqrt(1 - (k / p) ** 2) / w
    kick = 8.685889638 * q / (c * vs)
    assert hc.kick_db(p, thr, c, vs) == pytest.approx(kick, rel=1e-9)
    assert hc.kick_slope_db(p, thr, c, vs) == pytest.approx(kick * p * dq / q / 8.685889638,
                                                            rel=1e-9)
    # the kick grows as P^8.55 there: a factor of 2 in either part would show
    ratio = hc.kick_slope_db(p, thr, c, vs) / hc.kick_db(p, thr, c, vs) * 8.685889638
    assert ratio == pytest.approx(8.548, abs=0.01)


def test_equilibrium_and_slope():
    """The balance of kick and droop: the kick there equals the droop, the lobe's charge is
    I_slow T/2 whatever V_S, and the slope is the kick's derivative (by differences); a V_S
    twice as large gives the same peak and half the slope."""
    comp = [LAW, (0.93e-6, 2.6, 1.12e-6, 10.5, 2.9e-6)]
    c, vs = 20.5e-12, 0.0516
    d = hc.droop_db(68.5e-9, c, vs)
    p = hc.equilibrium_peak(d, comp, c, vs)
    assert hc.kick_db(p, comp, c, vs) == pytest.approx(d, rel=1e-9)
    q = np.mean([hc.lobe_charge(p, x) for x in comp])
    assert q == pytest.approx(68.5e-9 * 1e-6, rel=1e-9)
    dp = 1e-12
    num = (hc.kick_db(p + dp, comp, c, vs) - hc.kick_db(p - dp, comp, c, vs)) / (2 * dp)
    assert hc.kick_slope(p, comp, c, vs) == pytest.approx(num, rel=1e-4)
    assert hc.kick_slope_db(p, comp, c, vs) == pytest.approx(num * p / 8.685889638, rel=1e-4)
    p2 = hc.equilibrium_peak(hc.droop_db(68.5e-9, c, 2 * vs), comp, c, 2 * vs)
    assert p2 == pytest.approx(p, rel=1e-9)
    assert hc.kick_slope(p2, comp, c, 2 * vs) == pytest.approx(0.5 * num, rel=1e-4)


def test_equilibrium_refuses_droop_beyond_saturation():
    comp = [(0.95e-6, 2.1, 1.15e-6, 8.3, 0.05e-6)] * 2
    with pytest.raises(LoopError, match="saturated"):
        hc.equilibrium_peak(hc.droop_db(141e-9, 20e-12, 0.05), comp, 20e-12, 0.05)
