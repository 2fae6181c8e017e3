"""Plot the model's attack against the transistors' at one corner, from a `model` bench run.

    python3 doc/plot_model.py RUN_DIR OUT.png [TITLE]

RUN_DIR is the folder of one run of the bench `model` (signoff/trokel.toml), holding the
transistors' attack.raw and the model's model_attack.txt (model/fit.py writes both).
Writes a small PNG for the datasheet: output current and VINT around the step.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
sys.path.insert(0, "model")
from fit import read_record  # noqa: E402
from measure.rawfile import read_transient  # noqa: E402

T0, T1 = 28e-6, 44e-6


def main(argv):
    run, out = Path(argv[1]), argv[2]
    title = argv[3] if len(argv) > 3 else "Attack, 25 dB step at 30 us: model against transistors"
    t, (i, v) = read_transient(run / "attack.raw", "iout", "vint")
    tm, im, vm = read_record(run / "model_attack.txt")
    m, mm = (t >= T0) & (t <= T1), (tm >= T0) & (tm <= T1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    a1.plot(t[m] * 1e6, i[m] * 1e6, lw=1, color="C0", label="transistors")
    a1.plot(tm[mm] * 1e6, im[mm] * 1e6, lw=1, ls="--", color="C1", label="model")
    a1.set_ylabel("output current (uA)")
    a1.legend(fontsize=7, loc="upper right")
    a1.set_title(title, fontsize=9)
    a2.plot(t[m] * 1e6, v[m], lw=1, color="C0")
    a2.plot(tm[mm] * 1e6, vm[mm], lw=1, ls="--", color="C1")
    a2.set_ylabel("VINT (V)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
