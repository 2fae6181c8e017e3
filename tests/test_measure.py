"""Tests of the measure package: signals with known answers, worst-of picks, bad inputs."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.compress import headroom, segment_error, worst_error
from measure.rawfile import RawError, read_raw, read_transient
from measure.envelope import amplitude
from measure.settle import (MIN_STEP_DB, envelope_after, first_rise, polarity_settling,
                            settling_time)
from measure.thd import thd_dbc
from rawcases import grid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F = 500e3
KNEE = 1e-6
T_EVENT = 40e-6


def tone(t, amp, dc=0.0):
    return amp * np.sin(2 * np.pi * F * t) + dc


def step_amp(t, after):
    """Knee before the event, after(x) * knee from it on, x = t - T_EVENT."""
    x = np.maximum(t - T_EVENT, 0.0)
    return np.where(t < T_EVENT, KNEE, KNEE * after(x))


def write_raw(path, names, columns):
    """A binary ngspice raw file with one real transient plot."""
    data = np.column_stack(columns) if columns[0].size else np.zeros((0, len(names)))
    head = ["Title: test", "Date: -", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'notype'}" for i, n in enumerate(names)]
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode()
                           + data.astype("<f8").tobytes())


# --- amplitude and settling time ------------------------------------------------

@pytest.mark.parametrize("dc", [-0.3e-6, 0.0, 0.3e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_amplitude_drops_dc(dc, sign):
    """Half the peak-to-peak of each whole period: the DC drops out, even one larger than the
    tone (0.1 uA here), and either phase of the tone gives the same amplitude and time."""
    t = grid(20e-6)
    for amp in (KNEE, 0.1e-6):
        t_mid, a = amplitude(t, sign * tone(t, amp, dc * sign), F, t_from=4e-6)
        assert len(a) == 8  # periods [4, 6] ... [18, 20] us
        assert a == pytest.approx(amp, rel=2e-3)
        assert t_mid == pytest.approx(5e-6 + 2e-6 * np.arange(8), abs=5e-9)


def test_amplitude_coarse_period_refused():
    t = np.linspace(0, 20e-6, 121)  # 12 samples a period
    with pytest.raises(MeasureError, match="samples in the period"):
        amplitude(t, tone(t, KNEE), F)


TAU_ATT = 3e-6
TAU_REL = 10e-6
TAU_WAKE = 5e-6
# attack: 1 + 17 exp(-x/tau) (25.1 dB above) enters +2 dB at tau * ln(17 / (10^0.1 - 1))
T_ATT = TAU_ATT * math.log(17 / (10 ** 0.1 - 1))
# release: -25 exp(-x/tau) dB enters -2 dB at tau * ln(25 / 2)
T_REL = TAU_REL * math.log(25 / 2)
# wake-up from zero: 1 - exp(-x/tau) enters -2 dB at tau * ln(1 / (1 - 10^-0.1))
T_WAKE = TAU_WAKE * math.log(1 / (1 - 10 ** -0.1))


def attack_amp(x):
    return 1 + 17 * np.exp(-x / TAU_ATT)


def release_amp(x):
    return 10 ** (-25 * np.exp(-x / TAU_REL) / 20)


def wake_amp(x):
    return 1 - np.exp(-x / TAU_WAKE)


def attack_signal(dc=0.0):
    t = grid(T_EVENT + 30e-6)
    return t, tone(t, step_amp(t, attack_amp), dc)


def release_signal(dc=0.0):
    t = grid(T_EVENT + 80e-6)
    return t, tone(t, step_amp(t, release_amp), dc)


def wake_signal(dc=0.0):
    t = grid(T_EVENT + 60e-6)
    return t, tone(t, np.where(t < T_EVENT, 0.0, step_amp(t, wake_amp)), dc)


def first_period_db(amp):
    """The first period after the event (an event on a period's start): half the peak-to-peak
    of amp(x) * sin(2 pi F x) over x in [0, 1/F], on a fine grid, dB re the final amplitude 1."""
    x = np.linspace(0, 1 / F, 20001)
    return 20 * math.log10(np.ptp(amp(x) * np.sin(2 * np.pi * F * x)) / 2)


def test_attack_time_known():
    t, y = attack_signal()
    s = settling_time(t, y, T_EVENT, MIN_STEP_DB["attack"], F, KNEE)
    assert s.t == pytest.approx(T_ATT, rel=0.02)  # reads 0.9 % long: one value a period
    assert s.step_db == pytest.approx(first_period_db(attack_amp), abs=0.3)


def test_release_time_known():
    t, y = release_signal()
    s = settling_time(t, y, T_EVENT, MIN_STEP_DB["release"], F, KNEE)
    assert s.t == pytest.approx(T_REL, rel=0.02)
    assert s.step_db == pytest.approx(first_period_db(release_amp), abs=0.3)


# A constant DC at the output with a step of the tone's amplitude. The half-period peak of |i|
# read before (DC included) gave, on these signals: attack +-0.15 uA 14.6 and 15.5 us for 12.55;
# wake-up +-0.2 uA 17.5 and 18.5 us for 7.91 (more than twice); release +-0.3 uA no figure
# (envelope just after the event only 8.3 and 10.1 dB below final). The amplitude reads them
# as without DC.
@pytest.mark.parametrize("dc", [0.15e-6, -0.15e-6])
def test_attack_time_with_dc_known(dc):
    t, y = attack_signal(dc)
    s = settling_time(t, y, T_EVENT, MIN_STEP_DB["attack"], F, KNEE)
    assert s.t == pytest.approx(T_ATT, rel=0.02)
    assert s.final_db == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("dc", [0.3e-6, -0.3e-6])
def test_release_time_with_dc_known(dc):
    t, y = release_signal(dc)
    s = settling_time(t, y, T_EVENT, MIN_STEP_DB["release"], F, KNEE)
    assert s.t == pytest.approx(T_REL, rel=0.02)
    assert s.step_db == pytest.approx(first_period_db(release_amp), abs=0.3)


def wake_polarities(tau_pos, tau_neg, dc=0.0, end=60e-6, drift_db_per_us=0.0):
    """From zero at T_EVENT, the positive lobes rise as 1 - exp(-x/tau_pos), the negative ones as
    1 - exp(-x/tau_neg), plus dc from x = 1 us (the bias stage); from end - 20 us on, both drift
    by drift_db_per_us."""
    t = grid(T_EVENT + end)
    x = np.maximum(t - T_EVENT, 0.0)
    s = np.sin(2 * np.pi * F * t)
    a = np.where(s > 0, 1 - np.exp(-x / tau_pos), 1 - np.exp(-x / tau_neg))
    a *= 10 ** (drift_db_per_us * np.maximum(x - (end - 20e-6), 0.0) * 1e6 / 20)
    return t, np.where(t < T_EVENT, 0.0, KNEE * a * s) + np.where(x >= 1e-6, dc, 0.0)


def polarity_time(tau, dc, sign):
    """Peaks (a + sign*dc) enter 2 dB below their final (1 + sign*dc): a = 10^-0.1 (1 + d) - d."""
    d = sign * dc / KNEE
    return tau * math.log(1 / (1 - (10 ** -0.1 * (1 + d) - d)))


@pytest.mark.parametrize("dc", [0.2e-6, 0.0, -0.2e-6])
@pytest.mark.parametrize("taus", [(5e-6, 8e-6), (8e-6, 5e-6)])
def test_wakeup_later_polarity_known(taus, dc):
    """Each polarity against its own final; the later one, in either order, with either DC."""
    t, y = wake_polarities(*taus, dc=dc)
    pols = polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)
    want = {+1: polarity_time(taus[0], dc, +1), -1: polarity_time(taus[1], dc, -1)}
    for p in pols:
        assert p.settling.t == pytest.approx(want[p.sign], rel=0.04)  # one peak a period
        assert p.settling.final_db == pytest.approx(20 * math.log10(1 + p.sign * dc / KNEE),
                                                    abs=0.05)
    assert pols[0].settling.t == max(p.settling.t for p in pols)
    assert pols[0].sign == (+1 if taus[0] > taus[1] else -1)


def test_wakeup_amplitude_masks_a_low_polarity():
    """One polarity 8 us late: the amplitude reads a time between the two, the polarities the
    later one."""
    t, y = wake_polarities(3e-6, 11e-6)
    amp = settling_time(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE).t
    late = polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)[0].settling.t
    assert late == pytest.approx(polarity_time(11e-6, 0.0, -1), rel=0.04)
    assert amp < 0.8 * late


@pytest.mark.parametrize("drift, moves", [(0.03, False), (0.07, True)])
def test_wakeup_moving_final_refused(drift, moves):
    """A drift of 0.03 dB/us over the last 20 us parts the two spans' means by 0.3 dB (taken);
    0.07 dB/us by 0.7 dB (refused): a factor of two on MOVE_DB either way changes a verdict."""
    t, y = wake_polarities(5e-6, 5e-6, drift_db_per_us=drift)
    if moves:
        with pytest.raises(MeasureError, match="still moves"):
            polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)
    else:
        pols = polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)
        assert all(p.settling.final_db - p.before_db == pytest.approx(0.3, abs=0.05)
                   for p in pols)


def test_wakeup_step_from_the_period_holding_the_event():
    """WAKE 0.3 us into a period, the output up from there with tau 2 us: the period holding the
    event reads about -11 dB (taken), the first whole period after it about -2.6 dB (it would be
    refused)."""
    t = grid(T_EVENT + 60e-6)
    x = np.maximum(t - T_EVENT - 0.3e-6, 0.0)
    y = KNEE * (1 - np.exp(-x / 2e-6)) * np.sin(2 * np.pi * F * t)
    pols = polarity_settling(t, y, T_EVENT + 0.3e-6, MIN_STEP_DB["wakeup"], F, KNEE)
    assert all(p.settling.t > 0 for p in pols)
    with pytest.raises(MeasureError, match="after the event"):
        polarity_settling(t, y, T_EVENT + 2e-6, MIN_STEP_DB["wakeup"], F, KNEE)


def test_wakeup_short_record_refused():
    t, y = wake_polarities(5e-6, 5e-6, end=15e-6)
    with pytest.raises(MeasureError, match="must follow the event"):
        polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)


def test_wakeup_offset_above_tone_refused():
    t, y = wake_polarities(5e-6, 5e-6, dc=1.5e-6)
    with pytest.raises(MeasureError, match="one sign"):
        polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)


def figures_of(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}


def test_cli_wakeup_prints_later_polarity(tmp_path, capsys):
    t, y = wake_polarities(4e-6, 9e-6, dc=0.1e-6)
    raw = tmp_path / "wake.raw"
    write_raw(raw, ["time", "iout"], [t, y])
    assert main(["wakeup", "--raw", str(raw), "--t-event", str(T_EVENT)]) == 0
    out, _ = capsys.readouterr()
    assert figures_of(out)["t_us"] == pytest.approx(polarity_time(9e-6, 0.1e-6, -1) * 1e6,
                                                    rel=0.04)


def dipped(t, y, sign, t0, t1, db):
    """y with the lobes of one sign scaled by db (negative: a dip) from T_EVENT + t0 to + t1."""
    x = t - T_EVENT
    on = (np.sign(y) == sign) & (x >= t0) & (x < t1)
    return np.where(on, y * 10 ** (db / 20), y)


@pytest.mark.parametrize("pos_db, neg_db", [(-2.5, -1.0), (-1.0, -2.5)])
def test_wakeup_late_excursion_known(pos_db, neg_db):
    """A dip of each polarity 14-16 us after the event, one of 2.5 dB and one of 1 dB, in either
    order: each polarity reads its own (the rise, tau 3 us, adds 0.08 dB there), and a 6 dB dip at
    6-8 us (before 10 us) counts for none."""
    t, y = wake_polarities(3e-6, 3e-6)
    y = dipped(t, y, +1, 14e-6, 16e-6, pos_db)
    y = dipped(t, y, -1, 14e-6, 16e-6, neg_db)
    y = dipped(t, dipped(t, y, +1, 6e-6, 8e-6, -6.0), -1, 6e-6, 8e-6, -6.0)
    pols = polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)
    late = {p.sign: p.late_db for p in pols}
    assert late[+1] == pytest.approx(-pos_db + 0.08, abs=0.05)
    assert late[-1] == pytest.approx(-neg_db + 0.08, abs=0.05)


def test_wakeup_late_excursion_above_final():
    """A 1.5 dB overshoot of the positive peaks at 20 us counts as its distance, not its sign."""
    t, y = wake_polarities(3e-6, 3e-6)
    y = dipped(t, y, +1, 20e-6, 22e-6, +1.5)
    pols = polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)
    assert {p.sign: p.late_db for p in pols}[+1] == pytest.approx(1.5, abs=0.05)
    assert {p.sign: p.late_db for p in pols}[-1] < 0.3  # the rise alone, 0.26 dB at 10.5 us


def test_wakeup_record_too_short_for_late_refused():
    """The last two 10 us spans must follow 10 us after the event: a 29 us record is refused."""
    t, y = wake_polarities(3e-6, 3e-6, end=29e-6)
    with pytest.raises(MeasureError, match="must follow 10 us"):
        polarity_settling(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE)


def test_first_rise_known():
    t = np.linspace(0, 10e-6, 100001)  # 0.1 ns a step
    v = np.clip((t - 3e-6) / 2e-9, 0, 1) * 1.8  # a 2 ns ramp: half way at 3.001 us
    assert first_rise(t, v) == pytest.approx(3.001e-6, abs=1e-12)
    t = np.linspace(0, 10e-6, 1001)  # 10 ns a step
    late = np.where(t > 7e-6, 1.8, 0.0)  # a step between two samples: midway
    assert first_rise(t, late) == pytest.approx(7.005e-6, abs=1e-12)
    pulses = np.where((t > 2e-6) & (t < 4e-6) | (t > 7e-6), 1.8, 0.0)  # two rises: the first
    assert first_rise(t, pulses) == pytest.approx(2.005e-6, abs=1e-12)


@pytest.mark.parametrize("v", [np.zeros(11), np.full(11, 1.8), -np.ones(11)])
def test_first_rise_refused(v):
    with pytest.raises(MeasureError, match="event vector"):
        first_rise(np.linspace(0, 1e-6, 11), v)


def test_cli_wakeup_event_vector(tmp_path, capsys):
    """The event read from a WAKE vector that rises 0.5 us early gives the time 0.5 us longer;
    a raw file without that vector gives no figure."""
    t, y = wake_polarities(4e-6, 9e-6, dc=0.1e-6)
    wake = np.where(t >= T_EVENT - 0.5e-6, 1.8, 0.0)
    raw = tmp_path / "wake.raw"
    write_raw(raw, ["time", "iout", "wake"], [t, y, wake])
    assert main(["wakeup", "--raw", str(raw), "--t-event", str(T_EVENT)]) == 0
    by_time = figures_of(capsys.readouterr()[0])
    assert main(["wakeup", "--raw", str(raw), "--event-vector", "wake"]) == 0
    by_vector = figures_of(capsys.readouterr()[0])
    assert by_vector["t_us"] == pytest.approx(by_time["t_us"] + 0.5, abs=0.01)
    assert set(by_vector) == {"t_us", "late_db"}
    assert main(["wakeup", "--raw", str(raw), "--event-vector", "bst"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "bst" in err


@pytest.mark.parametrize("bench", ["attack", "release", "wakeup"])
def test_flat_envelope_refused(bench):
    t = grid(T_EVENT + 100e-6)
    with pytest.raises(MeasureError, match="after the event"):
        settling_time(t, tone(t, KNEE), T_EVENT, MIN_STEP_DB[bench], F, KNEE)


def test_wrong_step_direction_refused():
    for signal, bench in ((attack_signal, "release"), (release_signal, "attack"),
                          (wake_signal, "attack")):
        t, y = signal()
        with pytest.raises(MeasureError, match="after the event"):
            settling_time(t, y, T_EVENT, MIN_STEP_DB[bench], F, KNEE)


def test_step_too_small_refused():
    """Release and wake-up need 20 and 10 dB below final: a 15 dB step passes one only."""
    t = grid(T_EVENT + 80e-6)
    y = tone(t, step_amp(t, lambda x: 10 ** (-15 * np.exp(-x / TAU_REL) / 20)))
    assert settling_time(t, y, T_EVENT, MIN_STEP_DB["wakeup"], F, KNEE).t > 0
    with pytest.raises(MeasureError, match="after the event"):
        settling_time(t, y, T_EVENT, MIN_STEP_DB["release"], F, KNEE)


def test_final_value_is_mean_of_last_4_periods():
    t, y = attack_signal()
    end = t[-1]  # 70 us: the last 4 periods at +1.5, +1.5, -0.5, -0.5 dB, mean +0.5 dB
    gain = np.where(t > end - 8e-6, np.where(t > end - 4e-6, 10 ** (-0.5 / 20), 10 ** (1.5 / 20)), 1)
    s = settling_time(t, y * gain, T_EVENT, MIN_STEP_DB["attack"], F, KNEE)
    assert s.final_db == pytest.approx(0.5, abs=0.05)  # 8 periods: +0.25; 2 periods: -0.5
    assert envelope_after(t, y * gain, T_EVENT, F, KNEE).final_db == pytest.approx(0.5, abs=0.05)


def test_final_off_knee_refused():
    t, y = attack_signal()
    with pytest.raises(MeasureError, match="knee"):
        settling_time(t, y * 10 ** (5 / 20), T_EVENT, MIN_STEP_DB["attack"], F, KNEE)


def test_short_record_and_unsettled_refused():
    t, y = attack_signal()
    keep = t < T_EVENT + 9e-6  # 4 whole periods after the event; 5 needed
    with pytest.raises(MeasureError, match="whole periods"):
        settling_time(t[keep], y[keep], T_EVENT, MIN_STEP_DB["attack"], F, KNEE)
    ripple = y * np.where(np.sin(2 * np.pi * F * t / 2) > 0, 10 ** (3 / 20), 10 ** (-3 / 20))
    with pytest.raises(MeasureError, match="never stays inside"):
        settling_time(t, ripple, T_EVENT, MIN_STEP_DB["attack"], F, KNEE)


# --- peak error and headroom -------------------------------------------------

def levels(t, spans):
    """Tone at db re knee over each (t0, t1, db), at +10 dB in each span's first 4 us."""
    amp = np.zeros_like(t)
    for t0, t1, db in spans:
        amp[(t >= t0) & (t < t1)] = KNEE * 10 ** (db / 20)
        amp[(t >= t0) & (t < t0 + 4e-6)] = KNEE * 10 ** (10 / 20)
    return tone(t, amp)


@pytest.mark.parametrize("dbs", [(1.0, -1.5), (-1.5, 1.0), (1.5, -1.0), (-1.0, 1.5)])
def test_worst_of_segments_both_orders(dbs):
    t = grid(40e-6)
    y = levels(t, [(0, 20e-6, dbs[0]), (20e-6, 40.01e-6, dbs[1])])
    segs = [(0, 20e-6), (20e-6, 40e-6)]
    for order in (segs, segs[::-1]):
        worst, _ = worst_error(t, y, order, F, KNEE)
        assert worst == pytest.approx(1.5, abs=0.02)
    signed = sorted(e.err_db for e in worst_error(t, y, segs, F, KNEE)[1])
    assert signed == pytest.approx(sorted(dbs), abs=0.02)


@pytest.mark.parametrize("dc", [-0.2e-6, 0.2e-6])
def test_both_polarities_count(dc):
    t = grid(20e-6)
    e = segment_error(t, tone(t, 1.5e-6, dc), 0, 20e-6, F, KNEE)
    assert e.err_db == pytest.approx(20 * math.log10(1.7), abs=0.02)
    assert math.copysign(1, e.peak) == math.copysign(1, dc)


def test_segment_error_keeps_sign():
    t = grid(20e-6)
    e = segment_error(t, tone(t, KNEE, 0.2e-6), 0, 20e-6, F, KNEE)
    assert e.err_db == pytest.approx(20 * math.log10(0.8), abs=0.02) and e.peak < 0


def test_segment_too_short_refused():
    t = grid(20e-6)
    with pytest.raises(MeasureError, match="half periods"):
        segment_error(t, tone(t, KNEE), 12e-6, 18e-6, F, KNEE)


@pytest.mark.parametrize("pair, low", [(("outp", "outn"), 0), (("outp", "outn"), 1),
                                       (("rp", "rn"), 0), (("rp", "rn"), 1)])
def test_headroom_picks_low_side(pair, low):
    """Output pair (headroom_v) and replica pair (rheadroom_v): either side low, named."""
    t = grid(60e-6)
    s2 = 0.05 + 0.02 * t / t[-1]
    swing = 0.05 * np.sin(2 * np.pi * F * t)
    node = [0.8 + swing, 0.8 - swing]
    early = np.exp(-((t - 5e-6) / 0.2e-6) ** 2)    # before t_start: ignored
    late = np.exp(-((t - 45e-6) / 0.2e-6) ** 2)    # the low point
    node[low] = node[low] - 0.6 * early - 0.3 * late
    h = headroom(t, node[0], node[1], s2, 10e-6, names=pair)
    k = np.argmin(np.abs(t - 45e-6))
    assert h.node == pair[low]
    assert h.t == pytest.approx(45e-6, abs=0.1e-6)
    assert h.volts == pytest.approx(node[low][k] - s2[k], abs=2e-3)


def test_headroom_nothing_after_start_refused():
    t = grid(20e-6)
    with pytest.raises(MeasureError, match="no sample"):
        headroom(t, t * 0 + 0.8, t * 0 + 0.8, t * 0, 30e-6, names=("rp", "rn"))


# --- THD ---------------------------------------------------------------------

def test_thd_known_harmonics():
    t = grid(60e-6)
    w = 2 * np.pi * F * t
    y = KNEE * (np.sin(w) + 10 ** (-40 / 20) * np.sin(2 * w + 0.3)
                + 10 ** (-34 / 20) * np.cos(3 * w) + 0.2)
    want = 10 * math.log10(10 ** -4 + 10 ** -3.4)
    assert thd_dbc(t, y, F) == pytest.approx(want, abs=0.3)
    assert thd_dbc(t, np.sin(w), F) < -80


def test_thd_short_record_refused():
    t = grid(15e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        thd_dbc(t, np.sin(2 * np.pi * F * t), F)


# --- raw reader ----------------------------------------------------------------

@pytest.mark.parametrize("name", ["raw_ascii.raw", "raw_binary.raw"])
def test_raw_known_source(name):
    tran, ac = read_raw(CASES / name)
    t = tran.vector("time")
    assert tran.plotname == "Transient Analysis" and not tran.is_complex
    assert len(t) > 40 and t[0] == 0 and t[-1] == pytest.approx(2e-6)
    assert np.allclose(tran.vector("IOUT"), 1e-6 * np.sin(2 * np.pi * F * t), rtol=0, atol=1e-15)
    assert np.allclose(tran.vector("a"), tran.vector("v(a)"))
    f = ac.vector("frequency").real
    assert ac.is_complex and f[0] == pytest.approx(1e4) and f[-1] == pytest.approx(1e7)
    assert np.allclose(ac.vector("out"), 1 / (1 + 2j * np.pi * f * 1e-6), rtol=1e-9, atol=0)


def test_raw_ascii_equals_binary():
    for pa, pb in zip(read_raw(CASES / "raw_ascii.raw"), read_raw(CASES / "raw_binary.raw")):
        assert pa.names == pb.names
        assert np.allclose(pa.data, pb.data, rtol=1e-12, atol=1e-300)


def bad_files(tmp_path):
    blob = (CASES / "raw_binary.raw").read_bytes()
    head = blob.index(b"Binary:")
    files = {
        "missing": tmp_path / "nothing.raw",
        "truncated": tmp_path / "truncated.raw",
        "header": tmp_path / "header.raw",
        "garbage": tmp_path / "garbage.raw",
    }
    files["truncated"].write_bytes(blob[:head + 200])
    files["header"].write_bytes(blob.replace(b"No. Variables: 3", b"No. Variables: three", 1))
    files["garbage"].write_bytes(bytes(range(256)) * 8)
    return files


@pytest.mark.parametrize("kind, match", [("missing", "no such"), ("truncated", "truncated"),
                                         ("header", "garbled"), ("garbage", "garbled")])
def test_raw_bad_input_raises(tmp_path, kind, match):
    with pytest.raises(RawError, match=match):
        read_raw(bad_files(tmp_path)[kind])


def test_raw_missing_vector_and_zero_points(tmp_path):
    with pytest.raises(RawError, match="no real plot holds s2"):
        read_transient(CASES / "raw_binary.raw", "iout", "s2")
    empty = tmp_path / "empty.raw"
    write_raw(empty, ["time", "iout"], [np.zeros(0), np.zeros(0)])
    with pytest.raises(RawError, match="zero points"):
        read_raw(empty)


# --- command line ------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["missing", "truncated", "header"])
def test_cli_bad_input_prints_no_figure(tmp_path, capsys, kind):
    raw = bad_files(tmp_path)[kind]
    assert main(["attack", "--raw", str(raw), "--t-event", "40e-6"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and len(err.strip().splitlines()) == 1


def test_cli_refusal_prints_no_figure(tmp_path, capsys):
    t = grid(T_EVENT + 100e-6)
    raw = tmp_path / "flat.raw"
    write_raw(raw, ["time", "iout"], [t, tone(t, KNEE)])
    for bench in ("attack", "wakeup"):
        assert main([bench, "--raw", str(raw), "--t-event", str(T_EVENT)]) == 1
        out, err = capsys.readouterr()
        assert out == "" and "after the event" in err


def cli_figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_cli_release_final_db_on_every_run(tmp_path, capsys):
    """final_db is printed with t_us, and alone (exit 0) when t_us is refused."""
    t, y = release_signal(-0.3e-6)
    cases = {
        "settles": (y, 0.0, True),
        "flat": (tone(t, KNEE), 0.0, False),                       # no step: t_us refused
        "stuck": (tone(t, step_amp(t, lambda x: 10 ** (-25 / 20) + 0 * x), 0.3e-6),
                  -25.0, False),                                   # never returns to the knee
    }
    for name, (signal, final, settles) in cases.items():
        raw = tmp_path / f"{name}.raw"
        write_raw(raw, ["time", "iout"], [t, signal])
        assert main(["release", "--raw", str(raw), "--t-event", str(T_EVENT)]) == 0
        out, err = capsys.readouterr()
        figs = cli_figures(out)
        assert figs["final_db"] == pytest.approx(final, abs=0.05)
        if settles:
            assert figs["t_us"] == pytest.approx(T_REL * 1e6, rel=0.02)
        else:
            assert "t_us" not in figs and "no t_us" in err
    assert "outside +-2 dB" in err  # the stuck record's reason: final off the knee


def test_cli_release_short_record_prints_nothing(tmp_path, capsys):
    t, y = release_signal()
    keep = t < T_EVENT + 9e-6  # 4 whole periods after the event: no final value
    raw = tmp_path / "short.raw"
    write_raw(raw, ["time", "iout"], [t[keep], y[keep]])
    assert main(["release", "--raw", str(raw), "--t-event", str(T_EVENT)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "whole periods" in err


def compress_raw(path, t, y, with_replica=True, with_mixer=True):
    names = ["time", "iout", "v(outp)", "v(outn)", "v(s2)"]
    cols = [t, y, 0.8 + 0 * t, 0.7 + 0 * t, 0.1 + 0 * t]
    if with_replica:  # RN low before --t-start (ignored), RP the lower after it
        names += ["rp", "rn"]
        cols += [0.45 + 0 * t, np.where(t < 10e-6, 0.2, 0.5)]
    if with_mixer:  # the tone and a decay ahead of the windows, -3 nA DC on mixn
        names += ["mixp", "mixn"]
        cols += [2e-9 + tone(t, 0.5e-6), -3e-9 + 1e-6 * np.exp(-t / 1e-6) + tone(t, -0.5e-6)]
    write_raw(path, names, cols)


def test_cli_compress_figures(tmp_path, capsys):
    t = grid(40e-6)
    y = levels(t, [(0, 20e-6, 1.0), (20e-6, 40.01e-6, -1.5)])
    raw = tmp_path / "compress.raw"
    compress_raw(raw, t, y)
    assert main(["compress", "--raw", str(raw), "--segments", "0:20e-6,20e-6:40e-6",
                 "--t-start", "10e-6"]) == 0
    figs = cli_figures(capsys.readouterr().out)
    assert figs["err_db"] == pytest.approx(1.5, abs=0.02)
    assert figs["headroom_v"] == pytest.approx(0.6)
    assert figs["rheadroom_v"] == pytest.approx(0.35)
    assert figs["spread_db"] == pytest.approx(0.0, abs=0.02)
    assert figs["mixdc_na"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("missing, name", [("with_mixer", "mixp"), ("with_replica", "rp")])
def test_cli_compress_without_a_vector_prints_nothing(tmp_path, capsys, missing, name):
    t = grid(40e-6)
    raw = tmp_path / "compress.raw"
    compress_raw(raw, t, levels(t, [(0, 40.01e-6, 0.0)]), **{missing: False})
    assert main(["compress", "--raw", str(raw), "--segments", "0:40e-6"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and name in err


def test_cli_attack_end_to_end(tmp_path):
    t, y = attack_signal()
    raw = tmp_path / "attack.raw"
    write_raw(raw, ["time", "iout"], [t, y])
    run = subprocess.run([sys.executable, "-m", "measure", "attack", "--raw", str(raw),
                          "--t-event", str(T_EVENT)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    name, value = run.stdout.strip().split(" = ")
    assert name == "t_us" and float(value) == pytest.approx(T_ATT * 1e6, rel=0.02)


def test_peak_of_a_glitch_on_unequal_steps_is_not_extrapolated():
    # a 0.15 uA glitch sampled as the simulator does beside a fast edge: 10 ns before the top
    # and 10 ps after it. The parabola through those three samples peaks near 1.9 uA; the
    # amplitude must stay near the samples (0.148 and -0.268 uA: 0.208 uA; the minimum, on
    # equal steps, is still refined a little, to about -0.272 uA)
    from measure.envelope import amplitude
    t = np.concatenate([np.arange(0, 3.69e-6, 10e-9), [3.69e-6, 3.70e-6, 3.70001e-6],
                        np.arange(3.71e-6, 4.0e-6 + 1e-12, 10e-9)])
    y = np.zeros_like(t)
    y[np.searchsorted(t, 3.69e-6)] = -0.268e-6
    y[np.searchsorted(t, 3.70e-6)] = 0.148e-6
    y[np.searchsorted(t, 3.70001e-6)] = 0.147e-6
    _, amp = amplitude(t, y, 500e3, t_from=2e-6)
    assert 0.208e-6 <= amp[-1] < 0.215e-6


def test_peak_refinement_kept_on_equal_steps():
    # a 500 kHz sine of 1 uA sampled every 100 ns with a phase that puts no sample on the top:
    # the parabola refines the peak to within 0.2 % of 1 uA, the samples alone give ~1.2 % low
    from measure.envelope import amplitude
    t = np.arange(0, 4e-6 + 1e-12, 100e-9)
    y = 1e-6 * np.sin(2 * np.pi * 500e3 * t + 0.3)
    _, amp = amplitude(t, y, 500e3)
    assert np.all(np.abs(amp / 1e-6 - 1) < 0.002)
