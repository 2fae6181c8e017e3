"""Attack, release and wake-up time: when the tone last enters +-2 dB of its final value.

The envelope is the tone's amplitude, half its peak-to-peak in each whole period
(measure.envelope.amplitude), so that a DC offset at the output does not mask the step. It is
taken from the first whole period after the event and interpolated linearly in dB between
successive periods. Its final value is the mean in dB of the last N_FINAL periods of the record.
A bench whose final value is off the knee, or whose envelope just after the event is not far
enough from final on the side that its event implies, gets no time.

Wake-up is judged on each polarity: the half-period peaks of one polarity against that
polarity's own final value, the mean over the record's last WAKE_FINAL_S, and the later of the two
times. An output offset then does not mask a polarity that is still low, and the final value is
refused while it still moves: the mean over the WAKE_FINAL_S before it must lie within MOVE_DB.
Each polarity also gives its largest distance from its own final value from WAKE_LATE_S after the
event to the record's end: the margin, in dB, that the band keeps once the time limit has passed.

One value a period sets the resolution: a change of the envelope much faster than a period
(2 us at 500 kHz) is interpolated over a whole period, and a lobe outside the band is averaged
with the other lobe of its period.
"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .envelope import amplitude, half_periods, signed_peaks

# Least step (dB) of the envelope just after the event from its final value, per bench: above
# final after a step up (attack), below it after a step down or from power-down.
MIN_STEP_DB = {"attack": 6.0, "release": -20.0, "wakeup": -10.0}
# Periods averaged for the final value: 8 us at 500 kHz, the same span as the 8 half periods
# read before; the shortest record after an event (wake-up, 25 us) holds 12 whole periods.
N_FINAL = 4
# Wake-up: each polarity's final value is the mean of its peaks over the record's last 10 us
# (5 periods); the mean over the 10 us before must lie within a quarter of the 2 dB band.
WAKE_FINAL_S = 10e-6
MOVE_DB = 0.5
# Wake-up: the late excursion is read from 10 us after the event, the wake-up limit, on.
WAKE_LATE_S = 10e-6
_FLOOR_DB = -180.0  # dB re the knee given to a zero envelope (a powered-down output)


class Settling(NamedTuple):
    t: float         # seconds from the event to the last entry into the band
    final_db: float  # final envelope, dB re the knee
    step_db: float   # envelope just after the event, dB re the final value


class Envelope(NamedTuple):
    t: np.ndarray    # time of each whole period's amplitude (midway between its extremes)
    db: np.ndarray   # amplitude, dB re the knee
    final_db: float  # mean of the last n_final periods, dB re the knee


def envelope_after(t, y, t_event, f=500e3, knee=1e-6, n_final=N_FINAL):
    """Amplitude in dB re the knee in each whole period after t_event, and its final value.

    Refuses (MeasureError) a record holding fewer than n_final + 1 whole periods after the event.
    """
    t_mid, amp = amplitude(t, y, f, t_from=t_event)
    if len(amp) < n_final + 1:
        raise MeasureError(f"only {len(amp)} whole periods after the event; "
                           f"{n_final + 1} needed")
    with np.errstate(divide="ignore"):
        db = np.maximum(20 * np.log10(np.maximum(amp, 0.0) / knee), _FLOOR_DB)
    return Envelope(t_mid, db, float(np.mean(db[-n_final:])))


def settling_time(t, y, t_event, min_step_db, f=500e3, knee=1e-6, band_db=2.0, n_final=N_FINAL):
    """Time from t_event until the amplitude of y last enters +-band_db of its final value.

    Refuses (MeasureError) a final value more than band_db from the knee; an envelope just
    after the event less than |min_step_db| above final (min_step_db > 0) or below it
    (min_step_db < 0); a record holding fewer than n_final + 1 whole periods after the
    event; and an envelope still outside the band at the record's end.
    """
    return settle(envelope_after(t, y, t_event, f, knee, n_final), t_event, min_step_db, band_db)


def settle(e, t_event, min_step_db, band_db=2.0):
    """settling_time on an Envelope already taken (envelope_after); min_step_db None checks no
    step (the caller has checked it)."""
    env, final = e.db, e.final_db
    if abs(final) > band_db:
        raise MeasureError(f"final envelope {final:+.2f} dB from the knee, "
                           f"outside +-{band_db:g} dB")
    step = float(env[0] - final)
    if min_step_db is not None and step * np.sign(min_step_db) < abs(min_step_db):
        raise MeasureError(f"envelope just after the event is {step:+.2f} dB from final; "
                           f"{min_step_db:+g} dB or beyond needed")
    outside = np.flatnonzero(np.abs(env - final) > band_db)
    if outside.size == 0:  # only when |min_step_db| <= band_db: inside from the first period
        return Settling(float(e.t[0] - t_event), final, step)
    j = outside[-1]
    if j == len(env) - 1:
        raise MeasureError(f"envelope never stays inside +-{band_db:g} dB of final "
                           f"(outside at the end of the record)")
    edge = final + np.copysign(band_db, env[j] - final)
    frac = (edge - env[j]) / (env[j + 1] - env[j])
    t_in = e.t[j] + frac * (e.t[j + 1] - e.t[j])
    return Settling(float(t_in - t_event), final, step)


class Polarity(NamedTuple):
    sign: int            # +1 for the positive peaks, -1 for the negative
    settling: Settling   # time, final value and step of this polarity's peaks
    before_db: float     # mean of its peaks over the span before the final one, dB re the knee
    late_db: float       # largest |peak - final| from WAKE_LATE_S after the event on, dB


def _db(x, knee):
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(np.abs(x) / knee), _FLOOR_DB)


def polarity_settling(t, y, t_event, min_step_db, f=500e3, knee=1e-6, band_db=2.0,
                      span=WAKE_FINAL_S, move_db=MOVE_DB, late=WAKE_LATE_S):
    """Settling of each polarity's half-period peaks to its own final value (the mean over the
    record's last SPAN), and each polarity's largest distance from it from LATE after the event
    on; returns the two Polarity records, the later settling one first.

    Refuses (MeasureError) a record holding under three peaks of a polarity in either of its last
    two spans; half periods of one parity whose final peaks do not share one sign, or two
    parities of one sign (an offset larger than the tone); a final value more than move_db from
    the mean over the span before it (a final that still moves); an amplitude (half the
    peak-to-peak, so without the offset) in the whole period that holds the event less than
    |min_step_db| below its mean over the final span; and, for each polarity, a final value
    outside the band about the knee or peaks outside the band at the record's end.
    """
    t_end = t[-1]
    if t_end - 2 * span < t_event:
        raise MeasureError(f"the record ends {(t_end - t_event) * 1e6:.1f} us after the event; "
                           f"its last two {span * 1e6:g} us spans must follow the event")
    if t_end - 2 * span < t_event + late:
        raise MeasureError(f"the record ends {(t_end - t_event) * 1e6:.1f} us after the event; "
                           f"its last two {span * 1e6:g} us spans must follow {late * 1e6:g} us")
    ks = half_periods(t, f, t_from=t_event)
    t_pk, pk = signed_peaks(t, y, f, t_from=t_event)
    pols = []
    for parity in (0, 1):
        sel = ks % 2 == parity
        tp, pp = t_pk[sel], pk[sel]
        fin = tp >= t_end - span
        before = (tp >= t_end - 2 * span) & ~fin
        if fin.sum() < 3 or before.sum() < 3:
            raise MeasureError(f"a polarity needs 3 peaks in each of the record's last two "
                               f"{span * 1e6:g} us spans")
        signs = np.sign(pp[fin])
        if not (np.all(signs > 0) or np.all(signs < 0)):
            raise MeasureError(f"the final peaks of the half periods of parity {parity} "
                               f"change sign")
        pols.append((int(signs[0]), tp, _db(pp, knee), fin, before))
    if pols[0][0] == pols[1][0]:
        raise MeasureError("both parities of half period peak with one sign: "
                           "the output's offset exceeds the tone")
    # the step on the amplitude, which the output's offset (there from the bias stage on) does
    # not shrink: the whole period that holds the event against the final span's mean (an event
    # inside a period leaves the output powered down up to it)
    e = envelope_after(t, y, np.floor(t_event * f + 1e-6) / f, f, knee)
    step = float(e.db[0] - np.mean(e.db[e.t >= t_end - span]))
    if step * np.sign(min_step_db) < abs(min_step_db):
        raise MeasureError(f"amplitude just after the event is {step:+.2f} dB from final; "
                           f"{min_step_db:+g} dB or beyond needed")
    out = []
    for sign, tp, db, fin, before in pols:
        final, prior = float(np.mean(db[fin])), float(np.mean(db[before]))
        name = "+" if sign > 0 else "-"
        if abs(final - prior) > move_db:
            raise MeasureError(f"the {name} peaks' final value still moves: {prior:+.2f} dB, then "
                               f"{final:+.2f} dB over the record's last {span * 1e6:g} us")
        try:
            s = settle(Envelope(tp, db, final), t_event, None, band_db)
        except MeasureError as exc:
            raise MeasureError(f"{name} peaks: {exc}") from None
        late_db = float(np.max(np.abs(db[tp >= t_event + late] - final)))
        out.append(Polarity(sign, s, prior, late_db))
    return sorted(out, key=lambda p: -p.settling.t)


def first_rise(t, v):
    """Time of v's first rise through half its largest value, interpolated linearly.

    Refuses (MeasureError) a vector whose largest value is not above zero, or that starts at or
    above half of it (no rise to find).
    """
    top = float(np.max(v)) if len(v) else 0.0
    if not top > 0:
        raise MeasureError("the event vector never rises above zero")
    half = 0.5 * top
    if v[0] >= half:
        raise MeasureError("the event vector starts above half its largest value")
    j = int(np.argmax(v >= half))
    return float(t[j - 1] + (half - v[j - 1]) / (v[j] - v[j - 1]) * (t[j] - t[j - 1]))
