"""The datasheet's curves as small PNGs (doc/ds_*.png), from runs made before it.

    python3 doc/plot_datasheet.py --run RUN_DIR --records REC_DIR [--out doc]

RUN_DIR is a whole run's folder of signoff/trokel.toml (build/signoff/trokel): the
transistors' attack, release and wake-up at tt (sample 1; these rows run with
mismatch) and the model bench's gain sweeps (gain.raw) at the four corners.
REC_DIR is `make model-records`'s folder (compress.csv, thd.csv). Writes:

  ds_compression.png  settled peak against input level, model (knee +0 to +40 dB)
  ds_thd.png          THD and settled peak against tone frequency, model
  ds_gain_law.png     gain against VINT at the four corners, the fit's block run
  ds_envelopes.png    attack and release envelopes at tt, transistors
  ds_wakeup.png       wake-up at tt, transistors with the sequencer co-simulated

Each figure's title names its view and run. A missing or unreadable input fails.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from measure.rawfile import read_raw, read_transient  # noqa: E402
from measure.envelope import signed_peaks  # noqa: E402
from measure.settle import envelope_after  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
SIZE = (6.0, 3.4)
DPI = 90


def fail(msg):
    sys.exit(f"plot_datasheet: {msg}")


def need(path):
    path = Path(path)
    if not path.is_file():
        fail(f"missing {path}")
    return path


def read_csv(path, cols):
    with need(path).open(newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or not set(cols) <= set(rows[0]):
        fail(f"{path}: want columns {cols}")
    out = {}
    for c in cols:
        try:
            out[c] = np.array([float(r[c]) if r[c] not in ("", "nan") else np.nan for r in rows])
        except ValueError:
            fail(f"{path}: a value of {c} does not parse")
    return out


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name, dpi=DPI)
    plt.close(fig)
    print(f"plot_datasheet: wrote {out / name}")


def compression(rec, out):
    d = read_csv(rec / "compress.csv", ["input_db_re_knee", "peak_err_db"])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(d["input_db_re_knee"], d["peak_err_db"], "o-", ms=3)
    ax.axhspan(-2, 2, color="C2", alpha=0.1, label="row: within 2 dB (knee to +30 dB)")
    ax.axvline(30, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("input above the knee (dB)")
    ax.set_ylabel("settled peak re knee (dB)")
    ax.set_title("Compression, 500 kHz (model, tt fit; make model-records)", fontsize=9)
    ax.set_ylim(-3, 3)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    save(fig, out, "ds_compression.png")


def thd(rec, out):
    d = read_csv(rec / "thd.csv", ["f_khz", "thd_dbc", "peak_err_db"])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(d["f_khz"], d["thd_dbc"], "o-", ms=3, label="THD (dBc)")
    ax.axhline(-30, color="C3", lw=0.8, ls="--", label="stretch row -30 dBc (at 500 kHz)")
    ax.set_xlabel("tone frequency (kHz)")
    ax.set_ylabel("THD, knee +20 dB (dBc)")
    a2 = ax.twinx()
    a2.semilogx(d["f_khz"], d["peak_err_db"], "s--", ms=3, color="C1", label="settled peak (dB re knee)")
    a2.set_ylabel("settled peak re knee (dB)")
    a2.set_ylim(-3, 3)
    ax.set_title("THD and settled peak against frequency (model, tt fit; make model-records)", fontsize=9)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = a2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    save(fig, out, "ds_thd.png")


def gain_law(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        raw = need(run / "spec" / "model" / c / "gain.raw")
        plot = read_raw(raw)[0]
        try:
            v, g = plot.vector("vv").real, plot.vector("gg").real
        except KeyError:
            fail(f"{raw}: no vectors vv, gg")
        ax.plot(v, g, lw=1.2, label=c)
    ax.set_xlabel("VINT (V)")
    ax.set_ylabel("gain at 100 kHz (dB)")
    ax.set_ylim(-40, 2)
    ax.set_xlim(0.4, 1.1)
    ax.set_title("Gain against VINT: gain cell and follower (extracted), model fit's block run", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, out, "ds_gain_law.png")


def envelopes(run, out):
    fig, axs = plt.subplots(1, 2, figsize=(7.2, 3.0), sharey=True)
    for ax, bench, t_ev in ((axs[0], "attack", 30e-6), (axs[1], "release", 20e-6)):
        raw = need(run / "spec" / bench / "tt_sample_1" / f"{bench}.raw")
        t, (i,) = read_transient(raw, "iout")
        e = envelope_after(t, i, t_ev)
        m = t > t_ev - 6e-6
        ax.plot((t[m] - t_ev) * 1e6, i[m] * 1e6, lw=0.3, color="0.7", label="i")
        ax.plot((e.t - t_ev) * 1e6, 10 ** (e.db / 20), "o-", ms=2, label="tone amplitude")
        ax.axhspan(10 ** ((e.final_db - 2) / 20), 10 ** ((e.final_db + 2) / 20), color="C2", alpha=0.15,
                   label="final +-2 dB")
        ax.set_ylim(-3.5, 3.5)
        ax.set_xlabel(f"time after the {bench} step (us)")
        ax.set_title(f"{bench}, 25 dB step, tt sample 1", fontsize=8)
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("output current (uA)")
    axs[0].legend(fontsize=6)
    fig.suptitle("Attack and release envelopes (transistors, extracted core; whole run)", fontsize=9)
    save(fig, out, "ds_envelopes.png")


def wakeup(run, out):
    raw = need(run / "spec" / "wakeup" / "tt_sample_1" / "wakeup.raw")
    t, (i, vint) = read_transient(raw, "iout", "vint")
    tp, pk = signed_peaks(t, i, t_from=2e-6)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    a1.plot(t * 1e6, i * 1e6, lw=0.4, color="0.6", label="i")
    for sign, name in ((1, "positive peaks"), (-1, "negative peaks (magnitude)")):
        sel = np.sign(pk) == sign
        a1.plot(tp[sel] * 1e6, np.abs(pk[sel]) * 1e6, "o-", ms=2, label=name)
    a1.axhline(1.0, color="C3", lw=0.8, ls="--", label="knee")
    a1.axvline(12, color="0.4", lw=0.8, ls=":", label="WAKE + 10 us")
    a1.set_ylabel("output (uA)")
    a1.legend(fontsize=6, loc="lower right")
    a2.plot(t * 1e6, vint, lw=1)
    a2.set_ylabel("VINT (V)")
    a2.set_xlabel("time (us); WAKE rises at 2 us; each polarity's final value from 52-62 us")
    a1.set_title("Wake-up, knee +10 dB, tt sample 1 (transistors, extracted core, sequencer co-simulated)",
                 fontsize=8)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    save(fig, out, "ds_wakeup.png")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--records", required=True)
    ap.add_argument("--out", default="doc")
    a = ap.parse_args(argv)
    run, rec, out = Path(a.run), Path(a.records), Path(a.out)
    if not run.is_dir() or not rec.is_dir():
        fail(f"missing folder {run if not run.is_dir() else rec}")
    compression(rec, out)
    thd(rec, out)
    gain_law(run, out)
    envelopes(run, out)
    wakeup(run, out)


if __name__ == "__main__":
    main()
