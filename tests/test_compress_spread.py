"""Limit-cycle spread and settled DC of the compress bench: known answers, worst-of picks, bad input."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.compress import segment_spread, settled_mean, worst_mean, worst_spread

import rawcases

F = 500e3
KNEE = 1e-6


def grid(t_end, step=10e-9):
    """The shared variable time grid, with this file's own seed."""
    return rawcases.grid(t_end, step, seed=2)


def cycling(t, pos_db, neg_db, dc=0.0):
    """A knee tone whose positive lobes alternate cycle by cycle between 0 and pos_db (dB re
    knee), its negative lobes between 0 and neg_db, plus dc."""
    phase = 2 * np.pi * F * t
    odd_cycle = np.floor(F * t).astype(int) % 2 == 1
    pos = np.where(odd_cycle, 10 ** (pos_db / 20), 1.0)
    neg = np.where(odd_cycle, 10 ** (neg_db / 20), 1.0)
    s = np.sin(phase)
    return KNEE * np.where(s >= 0, pos, neg) * s + dc


# --- spread of the peaks of one polarity ----------------------------------------------

@pytest.mark.parametrize("pos_db, neg_db, want, sign", [(2.0, 0.5, 2.0, 1), (0.5, 2.0, 2.0, -1),
                                                        (-1.0, 0.0, 1.0, 1), (0.0, -3.0, 3.0, -1)])
def test_spread_known_larger_polarity(pos_db, neg_db, want, sign):
    t = grid(20e-6)
    s = segment_spread(t, cycling(t, pos_db, neg_db), 0, 20e-6, F)
    assert s.spread_db == pytest.approx(want, abs=0.03)
    assert s.sign == sign


@pytest.mark.parametrize("dc", [-0.3e-6, 0.3e-6])
def test_spread_ignores_offset(dc):
    """An offset parts the two polarities by some 5 dB but no polarity spreads."""
    t = grid(20e-6)
    s = segment_spread(t, cycling(t, 0.0, 0.0, dc), 0, 20e-6, F)
    assert s.spread_db == pytest.approx(0.0, abs=0.03)


def test_spread_of_an_offset_limit_cycle():
    """2 dB of limit cycle on both polarities under a 0.2 uA offset: the - lobes read
    20*log10((1.2589 - 0.2) / 0.8) = 2.44 dB, the + lobes 20*log10((1.2589 + 0.2) / 1.2) less."""
    t = grid(20e-6)
    s = segment_spread(t, cycling(t, 2.0, 2.0, 0.2e-6), 0, 20e-6, F)
    assert s.spread_db == pytest.approx(20 * math.log10((10 ** 0.1 - 0.2) / 0.8), abs=0.03)
    assert s.sign == -1


def test_spread_sees_last_4_cycles_only():
    """A 6 dB swing ahead of the last 4 cycles does not count."""
    t = grid(20e-6)
    y = cycling(t, 1.0, 1.0) * np.where(t < 11e-6, 2.0, 1.0)
    assert segment_spread(t, y, 0, 20e-6, F).spread_db == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("dbs", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_spread_both_orders(dbs):
    t = grid(40e-6)
    y = np.where(t < 20e-6, cycling(t, dbs[0], 0.0), cycling(t, 0.0, dbs[1]))
    segs = [(0, 20e-6), (20e-6, 40e-6)]
    for order in (segs, segs[::-1]):
        worst, each = worst_spread(t, y, order, F)
        assert worst == pytest.approx(3.0, abs=0.03)
    assert [s.spread_db for s in worst_spread(t, y, segs, F)[1]] == pytest.approx(list(dbs), abs=0.03)


def test_spread_short_or_odd_refused():
    t = grid(20e-6)
    with pytest.raises(MeasureError, match="half periods"):
        segment_spread(t, cycling(t, 1.0, 1.0), 14e-6, 20e-6, F)
    with pytest.raises(MeasureError, match="even"):
        segment_spread(t, cycling(t, 1.0, 1.0), 0, 20e-6, F, n_half=7)


# --- settled mean (the mixer's DC) ---------------------------------------------------

@pytest.mark.parametrize("dc", [-4e-9, 4e-9])
def test_settled_mean_known(dc):
    """A 0.5 uA tone and a 1 uA decay of 1 us that is gone before the window: the mean is dc."""
    t = grid(30e-6)
    y = dc + 0.5e-6 * np.sin(2 * np.pi * F * t) + 1e-6 * np.exp(-t / 1e-6)
    assert settled_mean(t, y, 0, 30e-6, F) == pytest.approx(dc, abs=0.05e-9)


def test_settled_mean_window_is_last_4_cycles():
    """A ramp: its mean over 22-30 us is its value at 26 us."""
    t = grid(30e-6)
    assert settled_mean(t, 1e-9 * t / 1e-6, 0, 30e-6, F) == pytest.approx(26e-9, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_mean_both_orders(swap):
    t = grid(40e-6)
    small = 1e-9 + 0 * t
    large = np.where(t < 20e-6, -0.5e-9, -3e-9)
    vectors = {"mixp": large, "mixn": small} if swap else {"mixp": small, "mixn": large}
    segs = [(0, 20e-6), (20e-6, 40e-6)]
    for order in (segs, segs[::-1]):
        m = worst_mean(t, vectors, order, F)
        assert m.value == pytest.approx(-3e-9, abs=0.01e-9)
        assert m.name == ("mixp" if swap else "mixn") and m.t0 == 20e-6


def test_settled_mean_bad_input_refused():
    t = grid(20e-6)
    y = 0 * t
    with pytest.raises(MeasureError, match="half periods"):
        settled_mean(t, y, 14e-6, 20e-6, F)
    y[-500:] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        settled_mean(t, y, 0, 20e-6, F)
    with pytest.raises(MeasureError, match="no segment"):
        worst_mean(t, {"mixp": y}, [], F)
