# Test inputs made by the project

| file | made by | holds |
|---|---|---|
| `raw_ascii.raw` | `cd tests/cases && ngspice -b make_raw.sp` (ngspice-45) | ascii raw: a transient plot (`time`, `iout`, `v(a)`) then an ac plot (`frequency`, complex `v(out)`) |
| `raw_binary.raw` | the same run | the same two plots, binary |

The known sources are in `make_raw.sp`: `v(a) = sin(2*pi*500k*t)` V, `iout = 1e-6*v(a)` A,
`v(out) = 1/(1 + j*2*pi*f*1us)`. Each raw file's `Title:` line repeats the command that made it.
`tests/test_measure.py` checks the read values against these formulas.
