"""Plot a Trokel transient: the output current i, its half-period envelope, and VINT.

    python3 doc/plot_envelope.py RAW T_EVENT OUT.png [TITLE]

RAW is a bench's raw file with vectors iout and vint (benches/attack.sp writes
one); T_EVENT marks the input step. Writes a small PNG for the datasheet.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from measure.envelope import envelope  # noqa: E402
from measure.rawfile import read_transient  # noqa: E402


def main(argv):
    raw, t_event, out = argv[1], float(argv[2]), argv[3]
    title = argv[4] if len(argv) > 4 else "Trokel, 25 dB step up at %.0f us (attack bench, tt, schematic)" % (t_event * 1e6)
    t, (i, vint) = read_transient(raw, "iout", "vint")
    tp, env = envelope(t, i)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=90)
    a1.plot(t * 1e6, i * 1e6, lw=0.4, color="0.6", label="i")
    a1.plot(tp * 1e6, env * 1e6, "o-", ms=2, lw=1, color="C0", label="envelope |i|")
    a1.axhline(1.0, color="C3", lw=0.8, ls="--", label="knee 1 uA")
    a1.axvline(t_event * 1e6, color="k", lw=0.6, ls=":")
    a1.set_ylabel("output current (uA)")
    a1.set_ylim(-3, max(3.0, float(np.max(env)) * 1e6 * 1.05))
    a1.legend(fontsize=7, loc="upper right")
    a1.set_title(title, fontsize=9)
    a2.plot(t * 1e6, vint, lw=1, color="C2")
    a2.set_ylabel("VINT (V)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
