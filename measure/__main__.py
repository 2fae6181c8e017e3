"""Trokel bench figures from an ngspice raw file.

    python3 -m measure BENCH --raw FILE [options]

BENCH      figures              needs
compress   err_db, headroom_v,  --segments t0:t1,...  [--t-start T, default: first segment's t0]
           rheadroom_v,
           spread_db, mixdc_na
loop       err_db               [--segments t0:t1, default: the whole record]
attack     t_us                 --t-event T
release    final_db, t_us       --t-event T
wakeup     t_us, late_db        --t-event T, or --event-vector V (its first rise through half its
                                   largest value)
thd        thd_dbc              [--segments t0:t1, default: the last 10 periods of the record]
startup    t_us                 --t-event T --vector V[,V...] (bias currents or voltages)
stability  cell_cm_pm_deg, cell_cm_fc_mhz,    --raw FILE[,FILE...] (one for each gain, each with
           follower_pm_deg, follower_fc_mhz   the .ac runs of the loops' Tian probes)
           comp_cm_pm_deg, comp_cm_fc_mhz,
           comp_ls_pm_deg, comp_ls_fc_mhz,
           input_loop_pm_deg, input_loop_fc_mhz
           cell_cm_pm_step_deg,               [--segments tcm:tend,tf:tend: the icm and s2 steps
           follower_pm_step_deg               of the cross-check, their times and judging ends]

err_db: worst |20*log10(peak/knee)| over the last 4 tone cycles of each segment, both lobes.
headroom_v: least of v(outp) - v(s2) and v(outn) - v(s2) at or after --t-start.
rheadroom_v: least of v(rp) - v(s2) and v(rn) - v(s2) (the replica drains) over the same samples.
spread_db: over the last 4 tone cycles of each segment, 20*log10(max |peak| / min |peak|) of the
  half-period peaks of one polarity, the larger polarity, the worst segment (a limit cycle; an
  output offset, which parts the two polarities, does not count).
mixdc_na: the mean of mixp and of mixn (the current of the mixer's 100 kOhm into INP and INN,
  without its set DC icm) over the same windows, the one of largest magnitude over the segments,
  signed, nA.
t_us (attack, release): microseconds from --t-event until the envelope last enters +-2 dB of its
  final value. The envelope is the tone's amplitude, half its peak-to-peak in each whole period
  [k/f, (k+1)/f] (so the output's DC does not count), interpolated in dB between periods; its
  final value is the mean in dB of the last 4 periods. Refused unless the final value is within
  2 dB of the knee and the envelope in the first period after the event lies 6 dB above it
  (attack) or 20 dB below (release), and unless the envelope is inside the band at the end of
  the record.
t_us (wakeup): the same on each polarity's half-period peaks against that polarity's own final
  value, the mean of its peaks over the record's last 10 us, and the later of the two times.
  Refused unless each polarity has 3 peaks in each of the last two 10 us spans and its final
  value lies within 0.5 dB of its mean over the span before (a final that still moves), unless
  each final is within 2 dB of the knee and the amplitude in the whole period that holds the
  event 10 dB below the final span's, and
  unless both polarities are inside the band at the end of the record.
late_db (wakeup): the largest distance in dB of either polarity's half-period peaks from its own
  final value, from 10 us after the event to the end of the record.
final_db: that final value against the knee, dB, signed; printed whenever the record holds 5
  whole periods after the event, also when t_us is refused.
thd_dbc: harmonics 2 to 10 over the fundamental.
stability: phase margin (deg) and crossover (MHz) of each loop from its loop gain, the two .ac runs
  of a Tian probe (measure/loopgain.py), the least margin over the raw files given (one for each
  gain) with the crossover of that file and its low-frequency loop gain (*_dc_db, |T| at the
  sweep's lowest frequency); margin 180 and no crossover printed for a loop gain below 1
  everywhere. With --segments, the old estimate from the overshoot of closed-loop steps
  (measure/stepresp.py) is printed beside it as a cross-check (*_pm_step_deg), the worst likewise.
startup t_us: microseconds from --t-event until the vector last enters +-5% of its final value
  (mean of the last 2 us) and stays there; with several vectors, the latest of them.

Times are in seconds. --f is the tone (default 500e3 Hz; its phase is 0 at t = 0), --knee the
target peak (default 1e-6 A), --vector the tone's vector (default iout). Figures go to stdout as
`name = number`, notes to stderr. On a refusal or an error nothing goes to stdout, one line goes
to stderr, and the exit status is 1 (2 for a bad command line). One exception: when release
refuses t_us but has its final_db, it prints final_db alone, gives the reason on stderr and exits
0, so that signoff still judges final_db (a post that exits non-zero voids all that it printed)
and finds no t_us for the release row, which then has no value.
"""

import argparse
import sys

from . import MeasureError
from .compress import headroom, worst_error, worst_mean, worst_spread
from .loopgain import phase_margin, probe_runs, tian_loop_gain, worst_margin
from .startup import latest_settling
from .stepresp import overshoot, phase_margin_deg
from .rawfile import read_raw, read_transient
from .settle import MIN_STEP_DB, envelope_after, first_rise, polarity_settling, settle
from .thd import thd_dbc

BENCHES = ("compress", "loop", "attack", "release", "wakeup", "thd", "startup", "stability")


class Refused(MeasureError):
    """A refusal after some figures were measured: those are printed, the refused one is not."""

    def __init__(self, reason, figures):
        super().__init__(str(reason))
        self.figures = figures


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"measure: {message}\n")


def _segments(text):
    segs = []
    for part in text.split(","):
        try:
            t0, t1 = (float(x) for x in part.split(":"))
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad segment {part!r} (want t0:t1)") from None
        if not t1 > t0:
            raise argparse.ArgumentTypeError(f"segment {part!r} does not end after it starts")
        segs.append((t0, t1))
    return segs


def _parser():
    p = _Parser(prog="python3 -m measure", description=__doc__,
                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("bench", choices=BENCHES)
    p.add_argument("--raw", required=True, help="ngspice raw file")
    p.add_argument("--f", type=float, default=500e3, help="tone frequency, Hz")
    p.add_argument("--knee", type=float, default=1e-6, help="knee (target peak), A")
    p.add_argument("--t-event", type=float, help="step or wake time, s")
    p.add_argument("--event-vector", help="wakeup: the event is this vector's first rise "
                   "through half its largest value")
    p.add_argument("--segments", type=_segments, help="t0:t1,... in s")
    p.add_argument("--t-start", type=float, help="headroom from this time, s")
    p.add_argument("--vector", default="iout", help="the tone's vector")
    return p


def measure(args):
    """Figures of one bench as [(name, value), ...]; MeasureError on a refusal (Refused when
    some figures were measured before it)."""
    note = lambda text: print(f"{args.bench}: {text}", file=sys.stderr)  # noqa: E731
    if args.bench == "wakeup":
        if args.event_vector:
            t, (y, w) = read_transient(args.raw, args.vector, args.event_vector)
            t_event = first_rise(t, w)
            note(f"event at {t_event * 1e6:.4f} us, from {args.event_vector}")
        else:
            t, (y,) = read_transient(args.raw, args.vector)
            t_event = args.t_event
        pols = polarity_settling(t, y, t_event, MIN_STEP_DB["wakeup"], args.f, args.knee)
        for p in pols:
            note(f"{'+' if p.sign > 0 else '-'} peaks: {p.settling.t * 1e6:.2f} us, final "
                 f"{p.settling.final_db:+.2f} dB re knee ({p.before_db:+.2f} dB in the span "
                 f"before), step {p.settling.step_db:+.2f} dB, at most {p.late_db:.2f} dB from "
                 f"final after 10 us")
        return [("t_us", pols[0].settling.t * 1e6),
                ("late_db", max(p.late_db for p in pols))]
    if args.bench in MIN_STEP_DB:
        t, (y,) = read_transient(args.raw, args.vector)
        e = envelope_after(t, y, args.t_event, args.f, args.knee)
        note(f"final {e.final_db:+.2f} dB re knee over the last 4 periods")
        figures = [("final_db", e.final_db)] if args.bench == "release" else []
        try:
            s = settle(e, args.t_event, MIN_STEP_DB[args.bench])
        except MeasureError as exc:
            if figures:
                raise Refused(exc, figures) from None
            raise
        note(f"step {s.step_db:+.2f} dB after the event")
        return figures + [("t_us", s.t * 1e6)]
    if args.bench == "stability":
        return _stability(args, note)
    if args.bench == "startup":
        return _startup(args, note)
    if args.bench == "thd":
        t, (y,) = read_transient(args.raw, args.vector)
        t0, t1 = args.segments[0] if args.segments else (None, None)
        return [("thd_dbc", thd_dbc(t, y, args.f, t0=t0, t1=t1))]
    names = ((args.vector, "outp", "outn", "s2", "rp", "rn", "mixp", "mixn")
             if args.bench == "compress" else (args.vector,))
    t, vecs = read_transient(args.raw, *names)
    segments = args.segments or [(t[0], t[-1])]
    worst, errors = worst_error(t, vecs[0], segments, args.f, args.knee)
    for (t0, t1), e in zip(segments, errors):
        note(f"segment {t0 * 1e6:g}:{t1 * 1e6:g} us: worst {e.err_db:+.3f} dB, "
             f"peak {e.peak * 1e6:+.4f} uA at {e.t * 1e6:.3f} us")
    figures = [("err_db", worst)]
    if args.bench == "compress":
        t_start = args.t_start if args.t_start is not None else min(s[0] for s in segments)
        outp, outn, s2, rp, rn, mixp, mixn = vecs[1:]
        h = headroom(t, outp, outn, s2, t_start)
        r = headroom(t, rp, rn, s2, t_start, names=("rp", "rn"))
        note(f"headroom {h.volts:.4f} V on {h.node} at {h.t * 1e6:.3f} us; "
             f"replica {r.volts:.4f} V on {r.node} at {r.t * 1e6:.3f} us")
        figures += [("headroom_v", h.volts), ("rheadroom_v", r.volts)]

        # limit cycle and the mixer's DC on the settled windows
        spread, spreads = worst_spread(t, vecs[0], segments, args.f)
        for (t0, t1), sp in zip(segments, spreads):
            note(f"segment {t0 * 1e6:g}:{t1 * 1e6:g} us: spread {sp.spread_db:.3f} dB "
                 f"on the {'+' if sp.sign > 0 else '-'} peaks")
        dc = worst_mean(t, {"mixp": mixp, "mixn": mixn}, segments, args.f)
        note(f"mixer DC {dc.value * 1e9:+.3f} nA on {dc.name} in {dc.t0 * 1e6:g}:{dc.t1 * 1e6:g} us")
        figures += [("spread_db", spread), ("mixdc_na", dc.value * 1e9)]
    return figures


# loops judged by the stability bench: figure prefix -> the probe's vector prefix in the raw file
STABILITY_LOOPS = (("cell_cm", "cm"), ("follower", "fo"), ("comp_cm", "cc"), ("comp_ls", "cl"),
                   ("input_loop", "il"))


def _stability(args, note):
    """Loop-gain margins and crossovers, worst over the raw files; the step estimate beside them."""
    raws = args.raw.split(",")
    figures = []
    for name, tag in STABILITY_LOOPS:
        margins = []
        for raw in raws:
            f, vrun, irun = probe_runs(read_raw(raw), tag)
            m = phase_margin(f, tian_loop_gain(vrun, irun))
            if m.fc_hz is None:
                note(f"{raw}: {name} loop gain below 1 (0 dB) everywhere, {m.dc_db:+.2f} dB at "
                     f"{f[0]:.3g} Hz: no crossover, margin given as 180 deg")
            else:
                others = "".join(f"; also {fc / 1e6:.4g} MHz, {pm:.1f} deg" for fc, pm in m.crossings
                                 if fc != m.fc_hz)
                note(f"{raw}: {name} loop gain {m.dc_db:+.2f} dB at {f[0]:.3g} Hz, crossover "
                     f"{m.fc_hz / 1e6:.4g} MHz, phase margin {m.pm_deg:.2f} deg{others}")
            margins.append(m)
        worst = worst_margin(margins)
        figures.append((f"{name}_pm_deg", worst.pm_deg))
        if worst.fc_hz is not None:
            figures.append((f"{name}_fc_mhz", worst.fc_hz / 1e6))
        figures.append((f"{name}_dc_db", worst.dc_db))
    if args.segments:
        (tc, tce), (tf, tfe) = args.segments
        worst = {"cell_cm_pm_step_deg": 180.0, "follower_pm_step_deg": 180.0}
        for raw in raws:
            t, (icm, s2) = read_transient(raw, "icm", "s2")
            for name, y, t0, t1 in (("cell_cm_pm_step_deg", icm, tc, tce),
                                    ("follower_pm_step_deg", s2, tf, tfe)):
                mp = overshoot(t, y, t0, t1)
                pm = phase_margin_deg(mp)
                note(f"{raw}: {name[:-12]} step overshoot {mp * 100:.2f} %, "
                     f"second-order estimate {pm:.1f} deg (cross-check)")
                worst[name] = min(worst[name], pm)
        figures += list(worst.items())
    return figures


def _startup(args, note):
    """Start-up settling time of one or more bias vectors, the latest of them."""
    names = args.vector.split(",")
    t, ys = read_transient(args.raw, *names)
    worst, each = latest_settling(t, dict(zip(names, ys)), args.t_event)
    if len(names) > 1:
        note(", ".join(f"{n} {each[n] * 1e6:.4g} us" for n in names) + f": latest {worst}")
    return [("t_us", each[worst] * 1e6)]


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    if args.event_vector and (args.bench != "wakeup" or args.t_event is not None):
        parser.error("--event-vector is for wakeup, in place of --t-event")
    if args.bench in MIN_STEP_DB and args.t_event is None and not args.event_vector:
        parser.error(f"{args.bench} needs --t-event")
    if args.bench == "startup" and (args.t_event is None or args.vector == "iout"):
        parser.error("startup needs --t-event and --vector")
    if args.bench == "stability" and args.segments and len(args.segments) != 2:
        parser.error("stability takes --segments tcm:tend,tf:tend")
    if args.bench == "compress" and not args.segments:
        parser.error("compress needs --segments")
    if args.bench in ("loop", "thd") and args.segments and len(args.segments) != 1:
        parser.error(f"{args.bench} takes one segment")
    try:
        figures = measure(args)
    except Refused as exc:  # the figures measured before the refusal, and exit 0 (see above)
        for name, value in exc.figures:
            print(f"{name} = {value:.6g}")
        print(f"measure {args.bench}: no t_us: {exc}", file=sys.stderr)
        return 0
    except MeasureError as exc:
        print(f"measure {args.bench}: no figure: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:  # a one-line reason, never a figure
        print(f"measure {args.bench}: error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
