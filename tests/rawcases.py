"""Test inputs made here: raw files written as ngspice writes them, the two .ac runs of a Tian
probe on a loop whose gain is known, and a transient's variable time grid."""

from pathlib import Path

import numpy as np


def write_plots(path, plots):
    """A binary raw file holding PLOTS, each (plotname, [names], [columns]); the first name is
    the scale. A plot with any complex column is written complex, as .ac plots are."""
    blob = b""
    for plotname, names, columns in plots:
        cplx = any(np.iscomplexobj(c) for c in columns)
        data = np.column_stack([np.asarray(c, complex if cplx else float) for c in columns])
        head = ["Title: test case", "Date: none", f"Plotname: {plotname}",
                f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}",
                f"No. Points: {len(data)}", "Variables:"]
        head += [f"\t{i}\t{n}\t{'frequency' if cplx and i == 0 else 'notype'}" for i, n in enumerate(names)]
        if cplx:
            raw = np.stack([data.real, data.imag], axis=-1).astype("<f8").tobytes()
        else:
            raw = data.astype("<f8").tobytes()
        blob += ("\n".join(head) + "\nBinary:\n").encode() + raw
    Path(path).write_bytes(blob)


def sweep(f0=10.0, f1=10e9, per_decade=40):
    """Frequencies as `ac dec per_decade f0 f1` gives them."""
    n = int(round(np.log10(f1 / f0) * per_decade))
    return f0 * 10 ** (np.arange(n + 1) / per_decade)


def probe_plots(tag, f, t, vinj=1.0, iinj=1.0):
    """The voltage-injection and current-injection plots of probe TAG on a loop of gain T(f).

    The loop is a two-port across the break: the forward side (the probe's + terminal) takes
    i2 = Yi*v2, the return side i1 = Yo*v1 + gm*v2, with gm = T*(Yo + Yi), so that the loop
    gain is T. Yi and Yo are an RC each, so neither run is a plain voltage or current loop.
    """
    w = 2j * np.pi * np.asarray(f, float)
    yi = 1 / 200e3 + w * 0.4e-12
    yo = 1 / 50e3 + w * 1.0e-12
    gm = np.asarray(t, complex) * (yo + yi)
    # voltage run: v2 - v1 = vinj, no current injected: yo*v1 + (gm + yi)*v2 = 0
    v2 = vinj * yo / (yo + gm + yi)
    v1 = v2 - vinj
    ip_v = -yi * v2                      # through the probe from the forward to the return side
    # current run: v1 = v2 = v, iinj into the return side
    v = iinj / (yo + gm + yi)
    ip_i = -yi * v
    zero = np.zeros_like(v)
    plot_v = ("AC Analysis", ["frequency", f"v({tag}v_fwd)", f"v({tag}v_ret)", f"i({tag}v_ip)", f"i({tag}v_ii)"],
              [f + 0j, v2, v1, ip_v, zero])
    plot_i = ("AC Analysis", ["frequency", f"v({tag}i_fwd)", f"v({tag}i_ret)", f"i({tag}i_ip)", f"i({tag}i_ii)"],
              [f + 0j, v, v, ip_i, zero + iinj])
    return [plot_v, plot_i]


def two_pole(f, a0, p1, p2):
    """T = a0 / ((1 + jf/p1)(1 + jf/p2)), poles in Hz."""
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_margin(a0, p1, p2):
    """Crossover (Hz) and phase margin (deg) of two_pole, solved exactly."""
    # a0^2 = (1 + x/p1^2)(1 + x/p2^2), x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    x = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    fc = float(np.sqrt(x))
    return fc, float(180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2)))


def grid(t_end, step=10e-9, seed=1):
    """A variable time step as ngspice gives: steps drawn in [0.4, 1.6] * step, fixed seed."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, int(1.2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end - 0.1 * step], t_end)
