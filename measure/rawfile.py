"""ngspice raw files: binary and ascii, real (.tran, .op) and complex (.ac), one or several plots.

Layout read (as ngspice's `write` makes it): per plot a header of `Key: value` lines (Title,
Date, Plotname, Flags, No. Variables, No. Points, ...), a `Variables:` list of `index name
type` lines, then `Binary:` followed by No. Points records of No. Variables little-endian
doubles (pairs of doubles when Flags holds `complex`), or `Values:` followed by text records
`index value ...` (`re,im` when complex). Plots follow one another in the same file.
"""

from pathlib import Path

import numpy as np

from . import MeasureError


class RawError(MeasureError):
    """A raw file that cannot be used: missing, truncated, garbled, empty, or lacking a vector."""


class Plot:
    """One plot of a raw file: header fields, variable names and one column per variable."""

    def __init__(self, title, plotname, flags, names, data):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.data = data  # shape (points, variables), float or complex

    @property
    def is_complex(self):
        return np.iscomplexobj(self.data)

    def index(self, name):
        """Column of NAME, case-insensitive; `outp` also finds `v(outp)` and `v(outp)` finds `outp`.
        None when absent."""
        lowered = [n.lower() for n in self.names]
        key = name.strip().lower()
        candidates = [key, f"v({key})", f"i({key})"]
        if key.startswith(("v(", "i(")) and key.endswith(")"):
            candidates.append(key[2:-1])
        for cand in candidates:
            if cand in lowered:
                return lowered.index(cand)
        return None

    def has(self, name):
        return self.index(name) is not None

    def vector(self, name):
        """The vector NAME as a 1-D array; RawError if the plot has no such vector."""
        col = self.index(name)
        if col is None:
            raise RawError(f"no vector {name!r} in plot {self.plotname!r} "
                           f"(it holds {', '.join(self.names)})")
        return self.data[:, col]


def read_raw(path):
    """Every plot of the raw file PATH, in file order, as a list of Plot."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as exc:
        raise RawError(f"{path}: cannot read ({exc.strerror})") from None
    plots = []
    pos = 0
    while True:
        while pos < len(blob) and blob[pos:pos + 1].isspace():
            pos += 1
        if pos >= len(blob):
            break
        plot, pos = _read_plot(blob, pos, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_transient(path, *names):
    """Time and the real vectors NAMES of the first plot in PATH that holds `time` and all NAMES.

    Returns (t, [vector, ...]) with t strictly increasing: a time point that ngspice repeats
    keeps its last values. RawError for a decreasing or non-finite time, or non-finite values.
    """
    plots = read_raw(path)
    wanted = ("time",) + names
    for plot in plots:
        if not plot.is_complex and all(plot.has(n) for n in wanted):
            break
    else:
        missing = [n for n in wanted if not any(p.has(n) for p in plots if not p.is_complex)]
        held = "; ".join(f"{p.plotname}: {', '.join(p.names)}" for p in plots)
        raise RawError(f"{path}: no real plot holds {', '.join(missing or wanted)} ({held})")
    t = plot.vector("time").real
    vecs = [plot.vector(n).real for n in names]
    if len(t) < 2:
        raise RawError(f"{path}: only {len(t)} time point")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise RawError(f"{path}: time is not finite and non-decreasing (garbled data)")
    for n, v in zip(names, vecs):
        if not np.all(np.isfinite(v)):
            raise RawError(f"{path}: vector {n!r} holds non-finite values")
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], [v[keep] for v in vecs]


def _read_plot(blob, pos, where):
    """Parse one plot starting at byte POS; returns (Plot, position after its data)."""
    header = {}
    names = []
    while True:
        line, pos = _line(blob, pos, where)
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep or not key:
            raise RawError(f"{where}: garbled header line {line[:60]!r}")
        if key == "variables":
            nvars = _count(header, "no. variables", where)
            rows = [value] if value.strip() else []
            while len(rows) < nvars:
                row, pos = _line(blob, pos, where)
                rows.append(row)
            for i, row in enumerate(rows):
                fields = row.split()
                if len(fields) < 3 or fields[0] != str(i):
                    raise RawError(f"{where}: garbled variable line {row[:60]!r}")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
        else:
            header[key] = value.strip()
    for need in ("plotname", "flags"):
        if need not in header:
            raise RawError(f"{where}: header lacks {need.title()}:")
    nvars = _count(header, "no. variables", where)
    npoints = _count(header, "no. points", where)
    if len(names) != nvars:
        raise RawError(f"{where}: header lacks its Variables: list")
    if npoints == 0:
        raise RawError(f"{where}: plot {header['plotname']!r} has zero points")
    cplx = "complex" in header["flags"].lower().split()
    if key == "binary":
        data, pos = _binary(blob, pos, npoints, nvars, cplx, where)
    else:
        data, pos = _ascii(blob, pos, npoints, nvars, cplx, where)
    return Plot(header.get("title", ""), header["plotname"], header["flags"], names, data), pos


def _line(blob, pos, where):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{where}: file ends inside a header (truncated)")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key, where):
    try:
        n = int(header[key])
    except KeyError:
        raise RawError(f"{where}: header lacks {key.title()}:") from None
    except ValueError:
        raise RawError(f"{where}: garbled {key.title()}: {header[key]!r}") from None
    if n < 0 or (key == "no. variables" and n == 0):
        raise RawError(f"{where}: bad {key.title()}: {n}")
    return n


def _binary(blob, pos, npoints, nvars, cplx, where):
    width = 2 if cplx else 1
    count = npoints * nvars * width
    if pos + 8 * count > len(blob):
        raise RawError(f"{where}: binary data truncated ({len(blob) - pos} of {8 * count} bytes)")
    raw = np.frombuffer(blob, dtype="<f8", count=count, offset=pos).reshape(npoints, nvars, width)
    data = raw[..., 0] + 1j * raw[..., 1] if cplx else raw[..., 0].copy()
    return data, pos + 8 * count


def _ascii(blob, pos, npoints, nvars, cplx, where):
    end = blob.find(b"\nTitle:", pos)
    end = len(blob) if end < 0 else end + 1
    tokens = blob[pos:end].decode("latin-1").split()
    per = nvars + 1
    if len(tokens) < npoints * per:
        raise RawError(f"{where}: ascii data truncated ({len(tokens) // per} of {npoints} points)")
    if len(tokens) > npoints * per:
        raise RawError(f"{where}: garbled ascii data (more values than No. Points says)")
    table = np.array(tokens, dtype=object).reshape(npoints, per)
    try:
        if any(int(ix) != i for i, ix in enumerate(table[:, 0])):
            raise ValueError
        if cplx:
            data = np.array([[complex(*map(float, v.split(","))) for v in row]
                             for row in table[:, 1:]])
        else:
            data = table[:, 1:].astype(float)
    except (ValueError, TypeError):
        raise RawError(f"{where}: garbled ascii data") from None
    return data, end
