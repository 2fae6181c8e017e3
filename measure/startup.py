"""Start-up of several bias loops: the latest of their settling times.

Each vector (the gain cell's common-mode current and the comparator's
common-mode bias, benches/startup.sp) settles on its own (measure/dcsettle.py: the
last entry into +-5 % of its final value after the ramp ends); the macro has
started when the last of them has, so the figure is the latest time. A vector
that does not settle refuses the whole measure.
"""

from . import MeasureError
from .dcsettle import dc_settling_time


def latest_settling(t, vectors, t_event, **kw):
    """(name of the latest vector, {name: seconds from t_event}) for VECTORS = {name: array}.

    On equal times the first name in VECTORS' order is returned. MeasureError if VECTORS is
    empty or any vector is refused (its name in the message); keywords go to dc_settling_time.
    """
    if not vectors:
        raise MeasureError("no vector to watch")
    each = {}
    for name, y in vectors.items():
        try:
            each[name] = dc_settling_time(t, y, t_event, **kw)
        except MeasureError as exc:
            raise MeasureError(f"{name}: {exc}") from None
    worst = max(each, key=lambda n: each[n])
    return worst, each
