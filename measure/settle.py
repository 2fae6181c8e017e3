"""Attack, release and wake-up time: when the tone's envelope last enters +-2 dB of its final value.

The envelope (peak of |i| each half period, measure.envelope) is taken from the first whole
half period after the event and interpolated linearly in dB between successive peaks. Its final
value is the mean in dB of the last N half periods of the record. A bench whose envelope just
after the event is not far enough from final, on the side that its event implies, gets no figure.
"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .envelope import envelope

# Least step (dB) of the envelope just after the event from its final value, per bench: above
# final after a step up (attack), below it after a step down or from power-down.
MIN_STEP_DB = {"attack": 6.0, "release": -20.0, "wakeup": -10.0}
_FLOOR_DB = -180.0  # dB re the knee given to a zero envelope (a powered-down output)


class Settling(NamedTuple):
    t: float         # seconds from the event to the last entry into the band
    final_db: float  # final envelope, dB re the knee
    step_db: float   # envelope just after the event, dB re the final value


def settling_time(t, y, t_event, min_step_db, f=500e3, knee=1e-6, band_db=2.0, n_final=8):
    """Time from t_event until the envelope of y last enters +-band_db of its final value.

    Refuses (MeasureError) a final value more than band_db from the knee; an envelope just
    after the event less than |min_step_db| above final (min_step_db > 0) or below it
    (min_step_db < 0); a record holding fewer than n_final + 1 whole half periods after the
    event; and an envelope still outside the band at the record's end.
    """
    t_peak, env = _envelope_db(t, y, t_event, f, knee)
    if len(env) < n_final + 1:
        raise MeasureError(f"only {len(env)} whole half periods after the event; "
                           f"{n_final + 1} needed")
    final = float(np.mean(env[-n_final:]))
    if abs(final) > band_db:
        raise MeasureError(f"final envelope {final:+.2f} dB from the knee, "
                           f"outside +-{band_db:g} dB")
    step = float(env[0] - final)
    if step * np.sign(min_step_db) < abs(min_step_db):
        raise MeasureError(f"envelope just after the event is {step:+.2f} dB from final; "
                           f"{min_step_db:+g} dB or beyond needed")
    outside = np.flatnonzero(np.abs(env - final) > band_db)
    if outside.size == 0:  # only when |min_step_db| <= band_db: inside from the first peak
        return Settling(float(t_peak[0] - t_event), final, step)
    j = outside[-1]
    if j == len(env) - 1:
        raise MeasureError(f"envelope never stays inside +-{band_db:g} dB of final "
                           f"(outside at the end of the record)")
    edge = final + np.copysign(band_db, env[j] - final)
    frac = (edge - env[j]) / (env[j + 1] - env[j])
    t_in = t_peak[j] + frac * (t_peak[j + 1] - t_peak[j])
    return Settling(float(t_in - t_event), final, step)


def _envelope_db(t, y, t_event, f, knee):
    t_peak, env = envelope(t, y, f, t_from=t_event)
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(env / knee)
    return t_peak, np.maximum(db, _FLOOR_DB)
