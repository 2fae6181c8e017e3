# Test inputs made by the project

| file | made by | holds |
|---|---|---|
| `raw_ascii.raw` | `cd tests/cases && ngspice -b make_raw.sp` (ngspice-45) | ascii raw: a transient plot (`time`, `iout`, `v(a)`) then an ac plot (`frequency`, complex `v(out)`) |
| `raw_binary.raw` | the same run | the same two plots, binary |
| `loop_tian.raw` | `cd tests/cases && ngspice -b make_loop.sp` (ngspice-45) | binary: the two .ac runs of a Tian probe (`cmv_*`, `cmi_*`) on a loop of known gain |

The known sources are in `make_raw.sp`: `v(a) = sin(2*pi*500k*t)` V, `iout = 1e-6*v(a)` A,
`v(out) = 1/(1 + j*2*pi*f*1us)`. Each raw file's `Title:` line repeats the command that made it.
`tests/test_measure.py` checks the read values against these formulas.

`make_loop.sp` breaks a two-pole loop, T = g1*g2*Z1*Zx (333 at low frequency, poles at 47.3 kHz
and 7.96 MHz, |T| = 1 at 9.883 MHz with a margin of 39.11 deg), with a probe inside a
subcircuit, as `benches/stability.sp` does in the cells; `tests/test_loopgain.py` checks the
loop gain and margin read from it against these values.
