"""Loop gain from a Tian probe in .ac, and its phase margin and crossover.

The probe breaks a loop at one point with a voltage source in series (its +
terminal on the forward side, the input of the loop's forward path; its -
terminal on the return side, where the loop comes back) and a current source
into the return-side node. Two .ac runs (Tian, Visvanathan, Hantgan and
Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
Magazine, 2001; the same result as Middlebrook's general feedback theorem):

  voltage injection (the series source's ac magnitude nonzero, no current):
      v_fwd, v_ret  the voltages on its two sides        Tv = -v_ret / v_fwd
  current injection (the series source at 0, a current i_inj into the
  return side): i_p, the current through the series source from the forward
  to the return side, so the forward side takes -i_p and the return side
  i_inj + i_p                                  Ti = -(i_inj + i_p) / i_p

  T = (Tv*Ti - 1) / (2 + Tv + Ti)
    = (v_ret*(i_inj + i_p) - v_fwd*i_p) / (v_fwd*i_p - v_ret*i_p - v_fwd*i_inj)

which does not depend on the size of either injection. T is the loop gain
with the sign of a negative-feedback loop: T = A0/(1 + s/p) for a one-pole
loop, and the closed loop goes as 1/(1 + T). The phase margin is 180 deg plus
the phase of T (unwrapped from the lowest frequency) where |T| falls through
1, interpolated linearly in log frequency; with more than one crossing, the
least margin counts. A loop gain below 1 at every frequency has no crossover
and is given the margin 180. A loop gain still above 1 at the top of the
sweep, a lowest-frequency phase beyond +-90 deg (not negative feedback there:
a reversed probe or a positive loop), or records that are not the two runs
described (no injection seen, the series source not shorted in the current
run, unequal frequencies, non-finite values) give no figure.
"""

import numpy as np

from . import MeasureError
from .rawfile import RawError

RUN_VECTORS = ("fwd", "ret", "ip", "ii")   # names in the raw file: <loop>v_fwd, <loop>i_fwd, ...


class Margin:
    """Phase margin (deg) and crossover (Hz, None when |T| never reaches 1) of one loop gain."""

    def __init__(self, pm_deg, fc_hz, dc_db, crossings):
        self.pm_deg = pm_deg
        self.fc_hz = fc_hz
        self.dc_db = dc_db          # |T| at the lowest frequency, dB
        self.crossings = crossings  # [(f_hz, pm_deg), ...] every crossing of |T| = 1

    def __repr__(self):
        return f"Margin(pm_deg={self.pm_deg!r}, fc_hz={self.fc_hz!r})"


def probe_runs(plots, loop):
    """The two runs of LOOP's probe from the plots of a raw file: (f, vrun, irun).

    vrun and irun are dicts with keys fwd, ret, ip, ii (complex arrays), taken from the
    complex plot holding <loop>v_fwd, <loop>v_ret, <loop>v_ip, <loop>v_ii (voltage injection)
    and the one holding <loop>i_... (current injection). RawError if either is missing,
    held twice, or their frequencies differ.
    """
    runs = []
    for kind in ("v", "i"):
        names = [f"{loop}{kind}_{v}" for v in RUN_VECTORS]
        found = [p for p in plots if p.is_complex and p.has("frequency") and all(p.has(n) for n in names)]
        if len(found) != 1:
            what = "no" if not found else f"{len(found)}"
            raise RawError(f"{what} complex plot holds {', '.join(names)}")
        p = found[0]
        runs.append((p.vector("frequency").real, {v: p.vector(n) for v, n in zip(RUN_VECTORS, names)}))
    (fv, vrun), (fi, irun) = runs
    if len(fv) != len(fi) or not np.allclose(fv, fi, rtol=1e-9, atol=0):
        raise RawError(f"the two runs of probe {loop!r} are not on the same frequencies")
    return fv, vrun, irun


def tian_loop_gain(vrun, irun):
    """Loop gain T from the voltage-injection run and the current-injection run (see the module)."""
    a, b = np.asarray(vrun["ret"], complex), np.asarray(vrun["fwd"], complex)
    c, ii = np.asarray(irun["ip"], complex), np.asarray(irun["ii"], complex)
    for name, x in (("v_ret", a), ("v_fwd", b), ("i_p", c), ("i_inj", ii),
                    ("current-run v_fwd", irun["fwd"]), ("current-run v_ret", irun["ret"]),
                    ("voltage-run i_inj", vrun["ii"])):
        if not np.all(np.isfinite(x)):
            raise MeasureError(f"probe record {name} holds non-finite values")
    vinj = b - a
    scale_v = np.maximum(np.abs(a), np.abs(b))
    if not np.all(np.abs(vinj) > 1e-6 * scale_v):
        raise MeasureError("no voltage injection across the probe in its voltage run")
    if not np.all(np.abs(vrun["ii"]) <= 1e-9 * np.abs(vrun["ip"]) + 1e-30):
        raise MeasureError("current injection left on in the probe's voltage run")
    if not np.all(np.abs(ii) > 0):
        raise MeasureError("no current injected in the probe's current run")
    short = np.abs(np.asarray(irun["fwd"]) - np.asarray(irun["ret"]))
    scale_i = np.maximum(np.abs(irun["fwd"]), np.abs(irun["ret"]))
    if not np.all(short <= 1e-9 * scale_i + 1e-300):
        raise MeasureError("the probe's series source is not at 0 in its current run")
    num = a * (ii + c) - b * c
    den = b * c - a * c - b * ii
    with np.errstate(divide="ignore", invalid="ignore"):
        t = num / den
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("the probe's runs give no finite loop gain")
    return t


def phase_margin(f, t):
    """Margin of the loop gain T(f): see the module. MeasureError on a record it cannot judge."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise MeasureError("a loop gain needs at least 3 frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain or frequency holds non-finite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not positive and increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase of the loop gain at {f[0]:.3g} Hz is {phase[0]:.1f} deg, "
                           "not that of a negative-feedback loop")
    ldb = 20 * np.log10(mag)
    dc_db = float(ldb[0])
    if ldb[-1] >= 0:
        raise MeasureError(f"loop gain still {ldb[-1]:+.2f} dB at {f[-1]:.3g} Hz, "
                           "the top of the sweep: no crossover found")
    lf = np.log10(f)
    crossings = []
    for k in np.flatnonzero((ldb[:-1] >= 0) != (ldb[1:] >= 0)):
        x = ldb[k] / (ldb[k] - ldb[k + 1])          # fraction of the step to |T| = 1
        fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
        ph = phase[k] + x * (phase[k + 1] - phase[k])
        crossings.append((float(fc), float(180 + ph)))
    if not crossings:
        return Margin(180.0, None, dc_db, [])
    fc, pm = min(crossings, key=lambda c: (c[1], c[0]))
    return Margin(pm, fc, dc_db, crossings)


def worst_margin(margins):
    """The least margin of several loop gains (for example two gains of the cell), the same
    whatever their order: on equal margins the lower crossover, then no crossover last."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no loop gain to judge")
    return min(margins, key=lambda m: (m.pm_deg, m.fc_hz if m.fc_hz is not None else np.inf))
