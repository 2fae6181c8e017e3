"""Attack, release and wake-up time: when the tone's amplitude last enters +-2 dB of its final value.

The envelope is the tone's amplitude, half its peak-to-peak in each whole period
(measure.envelope.amplitude), so that a DC offset at the output does not mask the step. It is
taken from the first whole period after the event and interpolated linearly in dB between
successive periods. Its final value is the mean in dB of the last N_FINAL periods of the record.
A bench whose final value is off the knee, or whose envelope just after the event is not far
enough from final on the side that its event implies, gets no time.

One value a period sets the resolution: a change of the envelope much faster than a period
(2 us at 500 kHz) is interpolated over a whole period, and a lobe outside the band is averaged
with the other lobe of its period.
"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .envelope import amplitude

# Least step (dB) of the envelope just after the event from its final value, per bench: above
# final after a step up (attack), below it after a step down or from power-down.
MIN_STEP_DB = {"attack": 6.0, "release": -20.0, "wakeup": -10.0}
# Periods averaged for the final value: 8 us at 500 kHz, the same span as the 8 half periods
# read before; the shortest record after an event (wake-up, 25 us) holds 12 whole periods.
N_FINAL = 4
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
    """settling_time on an Envelope already taken (envelope_after)."""
    env, final = e.db, e.final_db
    if abs(final) > band_db:
        raise MeasureError(f"final envelope {final:+.2f} dB from the knee, "
                           f"outside +-{band_db:g} dB")
    step = float(env[0] - final)
    if step * np.sign(min_step_db) < abs(min_step_db):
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
