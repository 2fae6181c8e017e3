"""Long records of the real-number model at its default parameters (the tt fit), outside CI.

    python3 model/records.py [compress|thd|wakeup|steps|all] [--out build/model_records]

Each record runs the model (model/trokel_agc.sv through model/tb_model.sv, Verilator) on a
set of stimuli, measures every run with the measure package, prints a table and writes it
as a CSV into the output folder. A run that the measure refuses is kept in the table with
its reason; nothing is dropped.

  compress  settled output peak against the knee (worst half period of the last 4 cycles,
            measure/compress.py) for a steady tone at knee +0 to +40 dB in 1 dB steps,
            500 kHz, the harness's wake-up order (benches/lib/start.sp), 100 us
  thd       THD (harmonics 2-10, measure/thd.py, last 10 periods) and the settled peak at
            knee +20 dB against the tone's frequency, 100 kHz to 2 MHz, 200 us
  wakeup    wake-up time against the input level, knee +0 to +40 dB: power-down until
            WAKE at 2 us, then the sequencer's order with a 6 us boost (bias and preset
            1 us, then loop and boost 6 us, then run); time from WAKE until the tone's
            amplitude last enters +-2 dB of final (measure/settle.py, with the wakeup
            bench's least step; the model has no offset, so its two polarities settle
            together and the bench's per-polarity judgement is not needed)
  steps     attack against the step up from knee +5 dB (event at 30 us, 70 us) and release
            against the step down to knee +5 dB (event at 20 us, 150 us), steps of 10 to
            35 dB; settle's least step is the bench's (6 dB up, 20 dB down) or half the step
            when that is smaller, so that small steps down are timed too
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.compress import segment_error  # noqa: E402
from measure.settle import MIN_STEP_DB, envelope_after, settle  # noqa: E402
from measure.thd import thd_dbc  # noqa: E402

KNEE = 1e-6
EDGE = 2e-9


def harness_order():
    """The sequencer outputs of benches/lib/start.sp (0..1)."""
    return {name: (t, v) for name, (t, v) in
            fit.stimulus("attack", 1.8)[2].items() if name != "amp"}


def step_wave(t_on, t_off=None):
    """0 -> 1 at t_on (2 ns edge), back to 0 at t_off."""
    t, v = [0.0, t_on, t_on + EDGE], [0.0, 0.0, 1.0]
    if t_off is not None:
        t, v = t + [t_off, t_off + EDGE], v + [1.0, 0.0]
    return np.array(t), np.array(v)


def level(db):
    return KNEE * 10 ** (db / 20)


def amp_steps(a0, a1, t_event):
    return np.array([0.0, t_event, t_event + 1e-12]), np.array([a0, a0, a1])


class Runner:
    def __init__(self, out):
        self.out = Path(out)
        self.out.mkdir(parents=True, exist_ok=True)
        self.exe = fit.build_model(self.out / "obj")
        self.n = 0

    def run(self, t_stop, waves, f=fit.F_TONE):
        self.n += 1
        stim = self.out / "run.stim"
        stim.write_text(fit.stim_text(t_stop, waves, f))
        t, y, v = fit.run_model(self.exe, stim, self.out / "run.txt")
        return t, y, v


def _try(func):
    try:
        return func(), ""
    except MeasureError as exc:
        return float("nan"), str(exc)


def write_table(path, header, rows):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        w.writerows(rows)
    print(f"== {path}")
    print("  ".join(f"{h:>14}" for h in header))
    for r in rows:
        print("  ".join(f"{x:>14.4g}" if isinstance(x, float) else f"{x!s:>14}" for x in r))


def rec_compress(r):
    rows = []
    order = harness_order()
    for db in range(0, 41):
        amp = (np.array([0.0]), np.array([level(db)]))
        t, y, _ = r.run(100e-6, {"amp": amp, **order})
        e, why = _try(lambda: segment_error(t, y, 60e-6, 100e-6).err_db)
        rows.append([db, e, why])
    write_table(r.out / "compress.csv", ["input_db_re_knee", "peak_err_db", "refused"], rows)


def rec_thd(r):
    rows = []
    order = harness_order()
    for f in (100e3, 200e3, 300e3, 500e3, 700e3, 1e6, 1.5e6, 2e6):
        amp = (np.array([0.0]), np.array([level(20)]))
        t, y, _ = r.run(200e-6, {"amp": amp, **order}, f)
        thd, w1 = _try(lambda: thd_dbc(t, y, f))
        pk, w2 = _try(lambda: segment_error(t, y, 120e-6, 200e-6, f).err_db)
        rows.append([f / 1e3, thd, pk, "; ".join(x for x in (w1, w2) if x)])
    write_table(r.out / "thd.csv", ["f_khz", "thd_dbc", "peak_err_db", "refused"], rows)


def rec_wakeup(r):
    rows = []
    t_wake = 2e-6
    waves = {"enb": step_wave(t_wake), "pre": step_wave(t_wake, t_wake + 1e-6),
             "enl": step_wave(t_wake + 1e-6), "bst": step_wave(t_wake + 1e-6, t_wake + 7e-6)}
    for db in range(0, 41, 5):
        amp = (np.array([0.0]), np.array([level(db)]))
        t, y, _ = r.run(60e-6, {"amp": amp, **waves})

        def wake():
            e = envelope_after(t, y, t_wake, fit.F_TONE, KNEE)
            return settle(e, t_wake, MIN_STEP_DB["wakeup"]).t * 1e6
        tw, why = _try(wake)
        rows.append([db, tw, why])
    write_table(r.out / "wakeup.csv", ["input_db_re_knee", "wakeup_us", "refused"], rows)


def rec_steps(r):
    rows = []
    order = harness_order()
    for step in (10, 15, 20, 25, 30, 35):
        amp = amp_steps(level(5), level(5 + step), 30e-6)
        t, y, _ = r.run(70e-6, {"amp": amp, **order})
        ta, wa = _try(lambda: fit.attack_time(t, y, 30e-6, "attack") * 1e6)
        amp = amp_steps(level(5 + step), level(5), 20e-6)
        t, y, _ = r.run(150e-6, {"amp": amp, **order})

        def release():
            e = envelope_after(t, y, 20e-6, fit.F_TONE, KNEE)
            least = -min(abs(MIN_STEP_DB["release"]), step / 2)
            return settle(e, 20e-6, least).t * 1e6
        tr, wr = _try(release)
        rows.append([step, ta, tr, "; ".join(x for x in (wa, wr) if x)])
    write_table(r.out / "steps.csv", ["step_db", "attack_us", "release_us", "refused"], rows)


RECORDS = {"compress": rec_compress, "thd": rec_thd, "wakeup": rec_wakeup, "steps": rec_steps}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("record", nargs="?", default="all", choices=[*RECORDS, "all"])
    ap.add_argument("--out", default=str(ROOT / "build" / "model_records"))
    a = ap.parse_args(argv)
    try:
        r = Runner(a.out)
        for name, func in RECORDS.items():
            if a.record in (name, "all"):
                func(r)
    except (MeasureError, OSError) as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
