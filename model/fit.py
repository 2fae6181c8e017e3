"""Fit the real-number model (model/trokel_agc.sv) from block runs at one corner, and compare
its attack time with the transistors'.

Run by signoff as the command bench `model` (signoff/trokel.toml), once a corner, in the
project's root, with SIGNOFF_HEADER (models, temperature, vdd), SIGNOFF_NETLIST (the blocks as
signoff supplies them: the drawn gain cell and follower extracted, the others' schematics),
SIGNOFF_DIR (the run's folder), SIGNOFF_VDD and SIGNOFF_CORNER set. Every deck and record goes
into SIGNOFF_DIR; ngspice runs one at a time, on one thread.

Block runs (the macro of spice/trokel_agc.sp with VINT brought out to a bench source, the
harness's supplies, host references, mixer and filter fixtures; the comparator's DC reference
held at zero correction, as in benches/comparator.sp):
  gain law     VINT swept; gain i_out/i_in at 100 kHz (.ac, differential) against VINT; VG[k]
               is the VINT where the gain is 5k dB below its unity-gain floor (k = 0..7), so
               the law between knots is the measured, steepening one; G_F is the gain on the
               floor (the mixer's loss). I_O: the output pair's standing current on the floor.
  integrator   VINT at VG[3] (off the floor): I_REL and I_BOOST, the currents out of VINT with
               BOOST 0 and 1; C_INT from the admittance of VINT at 100 kHz.
  comparator   at 0, -20, -25 and -30 dB re the floor (VINT 0.1 V below VG[0], at VG[4],
               VG[5], VG[6]): a DC
               sweep of the input current to +-2.2 uA at the output; the attack current into
               VINT, less its value at zero signal, against the output current. I_ATT is its
               saturated value, A its slope from 10 % to 90 % of I_ATT, K its start
               extrapolated from the 10 % point (each polarity); the model interpolates them
               in dB of gain. T_D: on the floor, steps of the input current to an output of
               +-2 uA; the time from the output crossing K to the attack current reaching
               I_ATT/2, the mean of both polarities.
  preset       the whole macro on the harness's wake-up order with no tone: V_P is VINT at the
               end of PRESET, T_PRE the time from EN_BIAS to 63 % of the way from VDD to V_P.
Then the model is built with these parameters (Verilator, model/tb_model.sv) and run on the
attack and release benches' stimuli (their decks' PWL sources and benches/lib/start.sp); its
attack and release times are taken by the measure package's settle function, on the model's
i_out, as the benches' posts take them; and the transistors' attack bench (benches/attack.sp,
on the same header and netlist) gives the time compared.

Prints `name = number`: attack_err_pct, attack_us, attack_tr_us, release_us and the fitted
parameters; notes go to stderr. Exits 1 on any failed simulation or fit. A time that the
settle measure refuses (an envelope too close to final after the event, or not settled by
the end of the record) is left out with its reason on stderr, and so is attack_err_pct when
either attack time is; the other figures are printed and the exit is 0, as the measure
package does with a refused figure, so that the refused row is not measured and fails.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.rawfile import read_raw, read_transient  # noqa: E402
from measure.settle import MIN_STEP_DB, envelope_after, settle  # noqa: E402

NP_PER_DB = math.log(10.0) / 20.0
KNOT_DB = 5.0        # gain between knots of the law
N_KNOTS = 8          # VG[0..7]: 0 .. -35 dB
F_TONE = 500e3
KNEE = 1e-6
VINT_STEP = 0.005    # gain-law sweep step, V
STEP_OUT = 2e-6      # output current of the delay test's steps, A (about twice the knee)


class FitError(MeasureError):
    """A fit that cannot give a parameter: missing, garbled or out-of-range data."""


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# --- fits (pure functions of measured data; tests/test_fit.py) ---------------------------

def _checked(*arrays, least=3):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.ndim != 1 or a.size < least:
            raise FitError(f"need a vector of at least {least} points, got shape {a.shape}")
        if not np.all(np.isfinite(a)):
            raise FitError("data holds a NaN or infinity")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise FitError("vectors of unequal length")
    return out


def _first_crossing(x, y, level, rising):
    """x where y first passes LEVEL going up (rising) or down, linearly interpolated; None if
    it never does."""
    s = y - level
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    if idx.size == 0:
        return None
    j = idx[0]
    return float(x[j] + (level - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j]))


def gain_knots(vint, gain_db, n=N_KNOTS, step_db=KNOT_DB):
    """VG[k], the VINT where the gain first falls 5k dB below its floor (its largest value over
    the sweep, the unity-gain floor), k = 0 .. n-1; and the floor gain (dB).

    VG[0] is the corner of the first segment's law: the line through the -5 and -10 dB knots
    (dB against VINT) extrapolated to the floor. FitError unless VINT rises through the sweep,
    the gain falls below the last knot and the measured gain at VG[0] is within 1 dB of the
    floor.
    """
    v, g = _checked(vint, gain_db, least=10)
    if np.any(np.diff(v) <= 0):
        raise FitError("VINT does not rise through the sweep")
    floor = float(np.max(g))
    rel = g - floor
    knots = []
    for k in range(1, n):
        x = _first_crossing(v, rel, -step_db * k, rising=False)
        if x is None:
            raise FitError(f"the gain never falls {step_db * k:g} dB below its floor "
                           f"(least {rel.min():+.2f} dB at VINT = {v[-1]:.3f} V)")
        knots.append(x)
    # VG[0]: the first segment's exponential law (the line through -5 and -10 dB in dB
    # against VINT) extrapolated to the floor; the measured gain there must lie within 1 dB
    # of the floor (a soft corner, not a law that leaves the floor elsewhere)
    vg0 = knots[0] - (knots[1] - knots[0])
    if vg0 < v[0] or float(np.interp(vg0, v, rel)) < -1.0:
        raise FitError(f"the gain law's first segment extrapolates to the floor at {vg0:.3f} V, "
                       f"where the gain is {float(np.interp(vg0, v, rel)):+.2f} dB re the floor")
    vg = np.array([vg0] + knots)
    if np.any(np.diff(vg) <= 0):
        raise FitError(f"knots do not rise: {vg}")
    return vg, floor


def local_vs(vg, step_db=KNOT_DB):
    """The local V_S of each segment between knots: (VG[k+1] - VG[k]) / (5 dB in nepers)."""
    vg = np.asarray(vg, dtype=float)
    return np.diff(vg) / (step_db * NP_PER_DB)


def comparator_fit(io, iatt):
    """Threshold, gain and saturated attack current of the comparator from a DC sweep.

    io: output current (rising through the sweep, negative to positive), iatt: attack current
    into VINT (zero-signal value removed). Returns dict k_p, k_n (A, magnitudes), a_p, a_n,
    i_att. I_ATT is the mean of the two saturated ends; on each polarity, the output currents
    at 10 % and 90 % of I_ATT give A = 0.8 I_ATT / (their difference) and K = i10 - 0.1 I_ATT/A
    (the attack's start, extrapolated). FitError when an end is not saturated or a crossing
    is missing.
    """
    io, ia = _checked(io, iatt, least=20)
    if np.any(np.diff(io) <= 0):
        raise FitError("the output current does not rise through the sweep")
    if not (io[0] < 0 < io[-1]):
        raise FitError("the sweep does not take the output current through zero")
    out = {}
    halves = []  # each polarity's half sweep: |io| rising, with its attack current
    for sign, tag in ((1.0, "p"), (-1.0, "n")):
        half = io * sign > 0
        x = np.abs(io[half])
        order = np.argsort(x)
        halves.append((tag, x[order], ia[half][order]))
    ends = [y[-1] for _, _, y in halves]
    i_att = float(np.mean(ends))
    if i_att <= 0:
        raise FitError(f"no attack current (saturated value {i_att:.3g} A)")
    if abs(ends[0] - ends[1]) > 0.2 * i_att:
        raise FitError(f"the two polarities saturate at {ends[0]:.3g} and {ends[1]:.3g} A")
    for tag, x, y in halves:
        top = y[-1]
        # saturated: the last tenth of the half sweep holds within 5 % of its end
        tail = y[x >= 0.9 * x[-1]]
        if np.ptp(tail) > 0.05 * abs(top):
            raise FitError(f"the {tag} polarity's attack current is not saturated at the sweep's end")
        # last rising passes of 10 % and 90 % of this polarity's own saturated value
        p = []
        for frac in (0.1, 0.9):
            s = y - frac * top
            idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
            if idx.size == 0:
                raise FitError(f"the {tag} polarity's attack current never reaches "
                               f"{frac:.0%} of its saturated value")
            j = idx[-1]
            p.append(x[j] + (frac * top - y[j]) * (x[j + 1] - x[j]) / (y[j + 1] - y[j]))
        if not p[1] > p[0]:
            raise FitError(f"the {tag} polarity's 90 % point lies below its 10 % point")
        a = 0.8 * top / (p[1] - p[0])
        out[f"a_{tag}"] = float(a)
        out[f"k_{tag}"] = float(p[0] - 0.1 * top / a)
    out["i_att"] = i_att
    return out


def threshold_delay(t, io, iatt, k, i_att, sign=1.0, t_from=0.0):
    """Delay of the attack current: from the output current (times SIGN) first rising through
    the threshold K after T_FROM to the attack current first rising through I_ATT/2 after
    that. FitError when either crossing is missing."""
    t, io, ia = _checked(t, io, iatt)
    m = t >= t_from
    t, io, ia = t[m], io[m], ia[m]
    if t.size < 3:
        raise FitError("no samples after the step")
    t_c = _first_crossing(t, sign * io, k, rising=True)
    if t_c is None:
        raise FitError(f"the output never crosses the threshold {k:.3g} A after {t_from:.3g} s")
    m = t >= t_c
    t_h = _first_crossing(t[m], ia[m], 0.5 * i_att, rising=True)
    if t_h is None:
        raise FitError("the attack current never reaches half its saturated value")
    return t_h - t_c


def preset_fit(t, vint, t_on, t_end, v_rail):
    """V_P, VINT at T_END (the end of PRESET), and T_PRE, the time from T_ON until VINT is
    63.2 % of the way from V_RAIL to V_P."""
    t, v = _checked(t, vint)
    if not (t[0] <= t_on < t_end <= t[-1]):
        raise FitError("the preset record does not span the preset window")
    v_p = float(np.interp(t_end, t, v))
    if not 0.0 < v_p < v_rail:
        raise FitError(f"VINT at the end of the preset is {v_p:.3f} V")
    level = v_rail - (1.0 - math.exp(-1.0)) * (v_rail - v_p)
    m = t >= t_on
    t_x = _first_crossing(t[m], v[m], level, rising=False)
    if t_x is None:
        raise FitError("VINT never falls toward the preset level")
    return v_p, max(t_x - t_on, 1e-9)


def attack_time(t, y, t_event, bench="attack"):
    """The measure package's settling time (measure/settle.py) of record y, seconds."""
    e = envelope_after(np.asarray(t), np.asarray(y), t_event, F_TONE, KNEE)
    return settle(e, t_event, MIN_STEP_DB[bench]).t


def time_or_refusal(t, y, t_event, bench, what):
    """attack_time, or None when the settle measure refuses the record (its reason goes to
    stderr, as the measure package does with a refused figure); a fit's error still raises."""
    try:
        return attack_time(t, y, t_event, bench)
    except FitError:
        raise
    except MeasureError as exc:
        note(f"no time for {what}: {exc}")
        return None


def read_record(path):
    """The model's record (t i_out vint); FitError when missing, garbled or too short."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no model record {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise FitError(f"garbled model record {path}: {exc}") from None
    if d.shape[1] != 3 or d.shape[0] < 100:
        raise FitError(f"model record {path} has shape {d.shape}, want (>= 100, 3)")
    if not np.all(np.isfinite(d)) or np.any(np.diff(d[:, 0]) <= 0):
        raise FitError(f"model record {path} holds a NaN or a non-rising time")
    return d[:, 0], d[:, 1], d[:, 2]


# --- SPICE text -------------------------------------------------------------------------

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9}


def spice_number(text, params=None):
    """A SPICE number (suffixes f p n u m k meg g, trailing units ignored) or {name}."""
    s = text.strip().lower()
    if s.startswith("{") and s.endswith("}"):
        name = s[1:-1].strip()
        if params is None or name not in params:
            raise FitError(f"unknown parameter {text}")
        return float(params[name])
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", s)
    if not m:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def deck_pwl(text, source, params=None):
    """(times, values) of the PWL of the voltage source SOURCE in a deck's text."""
    pat = re.compile(rf"^\s*{re.escape(source)}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", re.I | re.M)
    m = pat.search(text)
    if not m:
        raise FitError(f"no PWL source {source} in the deck")
    vals = [spice_number(x, params) for x in m.group(1).split()]
    if len(vals) < 2 or len(vals) % 2:
        raise FitError(f"PWL of {source} has {len(vals)} numbers")
    t, v = np.array(vals[0::2]), np.array(vals[1::2])
    if np.any(np.diff(t) <= 0):
        raise FitError(f"PWL of {source} does not rise in time")
    return t, v


def deck_tran_stop(text):
    m = re.search(r"^\s*tran\s+(\S+)\s+(\S+)", text, re.I | re.M)
    if not m:
        raise FitError("no tran line in the deck")
    return spice_number(m.group(2))


def bench_setup(name):
    """Deck path and --t-event of a bench of signoff/trokel.toml."""
    cfg = tomllib.loads((ROOT / "signoff" / "trokel.toml").read_text())
    for b in cfg.get("bench", []):
        if b.get("name") == name:
            m = re.search(r"--t-event\s+(\S+)", b.get("post", ""))
            if not m or "deck" not in b:
                raise FitError(f"bench {name} has no deck or no --t-event")
            return ROOT / b["deck"], float(m.group(1))
    raise FitError(f"no bench {name} in signoff/trokel.toml")


def stimulus(bench, vdd):
    """The stimulus of an attack-like bench as the model's runner reads it: stop time, tone,
    amplitude PWL (A) and the sequencer's four outputs (0..1) from benches/lib/start.sp."""
    deck, t_event = bench_setup(bench)
    text = deck.read_text()
    start = (ROOT / "benches" / "lib" / "start.sp").read_text()
    params = {"vdd": vdd}
    waves = {"amp": deck_pwl(text, "VAMP")}
    for name, src in (("enb", "VENB"), ("enl", "VENL"), ("pre", "VPRE"), ("bst", "VBST")):
        t, v = deck_pwl(start, src, params)
        waves[name] = (t, v / vdd)
    return deck_tran_stop(text), t_event, waves


def stim_text(t_stop, waves, f=F_TONE):
    lines = [f"stop {t_stop:.9e}", f"freq {f:.9e}"]
    for name, (t, v) in waves.items():
        pts = " ".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, v))
        lines.append(f"pwl {name} {len(t)} {pts}")
    return "\n".join(lines) + "\n"


# --- decks ------------------------------------------------------------------------------

def open_macro():
    """spice/trokel_agc.sp as trokel_agc_vint: the same macro with VINT a port."""
    text = (ROOT / "spice" / "trokel_agc.sp").read_text()
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    out = []
    for ln in body:
        if ln.lower().startswith(".subckt trokel_agc "):
            ln = ln.replace("trokel_agc", "trokel_agc_vint", 1) + " VINT"
        elif ln.lower().startswith(".ends"):
            ln = ".ends trokel_agc_vint"
        out.append(ln)
    if not out[0].startswith(".subckt trokel_agc_vint") or out[-1] != ".ends trokel_agc_vint":
        raise FitError("spice/trokel_agc.sp: no subcircuit trokel_agc found")
    return "\n".join(out)


class Env:
    def __init__(self):
        need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        miss = [k for k in need if not os.environ.get(k)]
        if miss:
            raise FitError(f"run by signoff (missing {', '.join(miss)})")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise FitError(f"no file {p}")

    def preamble(self, title):
        return (f"* {title}\n.include {self.header}\n.option scale=1e-6\n"
                f".include {self.netlist}\n")


def open_bench(env, extra="", vint_ac=0):
    """The open macro on the harness's supplies, references, mixer and filter; enables on,
    PRESET and BOOST off; VINT from the source VINT; the comparator's DC reference held."""
    vdd = env.vdd
    return f"""{inline(ROOT / "benches" / "lib" / "fixtures.sp")}
{open_macro()}
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDDF vddf 0 {vdd}
VMIX vmix 0 0.6
xr rbc rbt rbk vddb trokel_refs
VPBC rbc ibc 0
VPBT rbt ibt 0
VPBK rbk iknee 0
VAMP amp 0 0
xmix inp inn amp vmix trokel_mixer
xf outp outn vddf trokel_filter
VENB enb 0 {vdd}
VENL enl 0 {vdd}
VPRE pre 0 0
VBST bst 0 0
VINT vint 0 0.6 ac {vint_ac}
xdut vddm 0 inp inn outp outn ibc ibt iknee enb enl pre bst vint trokel_agc_vint
VFD xdut.xcmp.vd xdut.xcmp.vr 0
{extra}"""


def deck_gain(env):
    v0, v1 = 0.2, env.vdd - 0.15
    n = int(round((v1 - v0) / VINT_STEP)) + 1
    return env.preamble("gain law: gain at 100 kHz against VINT, I_O on the floor") + \
        open_bench(env, "IAC inn inp 0 ac 1\n") + f"""
.control
set num_threads=1
alter VINT dc = {v0}
op
let io_floor = (i(v.xf.vsp) + i(v.xf.vsn))/2
echo "FIT io_floor $&io_floor"
setplot const
let n = {n}
let vv = vector(n)
let gg = vector(n)
let k = 0
while k < n
  let vk = {v0} + k*{VINT_STEP}
  alter VINT dc = vk
  ac lin 1 100k 100k
  let vv[k] = vk
  let gg[k] = db(abs((i(v.xf.vsp) - i(v.xf.vsn))/2))
  let k = k + 1
end
setplot const
write gain.raw vv gg
.endc
.end
"""


GC_DB = (0.0, -20.0, -25.0, -30.0)  # gains re the floor of the comparator's sweeps (the model's GC_DB)
GC_KNOT = (None, 4, 5, 6)           # their VINT: below VG[0] (on the floor), VG[4], VG[5], VG[6]
CMP_OUT = 2.2e-6              # output current at the ends of each comparator sweep, A
CMP_POINTS = 240              # points of each sweep


def deck_blocks(env, vmid, vcmp, g_floor_db):
    """Integrator currents and C_INT at VINT = vmid; the comparator's DC sweeps at the VINT
    of each gain of GC_DB re the floor (vcmp), each to +-CMP_OUT at the output; the delay
    steps on the floor (vcmp[0])."""
    vdd = env.vdd
    t1, t2, t3, t4 = 1e-6, 3e-6, 5e-6, 7e-6
    step = (f"ISTEP inn inp pwl(0 0 {t1} 0 {t1 + 1e-9} {STEP_OUT} {t2} {STEP_OUT} "
            f"{t2 + 1e-9} 0 {t3} 0 {t3 + 1e-9} {-STEP_OUT} {t4} {-STEP_OUT} {t4 + 1e-9} 0)\n"
            "IDC inn inp 0\n")
    sweeps = []
    for n, (v, g_db) in enumerate(zip(vcmp, GC_DB)):
        span = CMP_OUT / 10 ** ((g_floor_db + g_db) / 20)
        sweeps.append(f"""alter VINT dc = {v:.6f}
dc IDC {-span:.6e} {span:.6e} {2 * span / CMP_POINTS:.6e}
let io = (i(v.xf.vsp) - i(v.xf.vsn))/2
let iatt = i(vint)
write cmp{n}.raw io iatt""")
    sweeps = "\n".join(sweeps)
    return env.preamble("integrator currents, C_INT, comparator sweeps and delay") + \
        open_bench(env, step, vint_ac=1) + f"""
.control
set num_threads=1
alter VINT dc = {vmid}
op
let irel = -i(vint)
let flo = v(xdut.floor)
echo "FIT i_rel $&irel"
echo "FIT floor_mid $&flo"
alter VBST dc = {vdd}
op
let ib1 = -i(vint)
echo "FIT i_rel_boost $&ib1"
alter VBST dc = 0
ac lin 1 100k 100k
let cint = -imag(i(vint))/(2*pi*100e3)
echo "FIT c_int $&cint"
alter VINT dc = {vcmp[0]}
op
let flo = v(xdut.floor)
echo "FIT floor_low $&flo"
{sweeps}
alter VINT dc = {vcmp[0]}
tran 1n 9u
let io = (i(v.xf.vsp) - i(v.xf.vsn))/2
let iatt = i(vint)
write step.raw io iatt
.endc
.end
"""


def inline(path, skip=("cells.sp",)):
    """The text of a project deck or library with its .include lines of project files
    replaced by their own text, recursively (they name paths from the project's root);
    includes whose name ends with one of SKIP are dropped."""
    out = []
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", ln, re.I)
        if m:
            name = m.group(1).strip("'\"")
            if name.endswith(skip):
                continue
            if not Path(name).is_absolute():
                out.append(f"* --- {name}\n" + inline(ROOT / name, skip))
                continue
        out.append(ln)
    return "\n".join(out)


def deck_preset(env):
    return env.preamble("preset: VINT on the wake-up order with no tone") + f"""
{inline(ROOT / "benches" / "lib" / "harness.sp")}
{inline(ROOT / "benches" / "lib" / "start.sp")}
{inline(ROOT / "spice" / "trokel_agc.sp")}
VAMP amp 0 0
.save v(xdut.vint)
.control
set num_threads=1
tran 2n 1.5u
let vint = v(xdut.vint)
write preset.raw vint
.endc
.end
"""


def deck_from_bench(env, deck):
    """A bench deck on the header and netlist that signoff supplies: its title, models, vdd,
    scale and cell includes dropped, the macro's top level and the bench's own includes
    inlined."""
    keep = []
    for ln in inline(deck).splitlines()[1:]:
        low = ln.strip().lower()
        if low.startswith((".lib", ".param vdd", ".option scale")):
            continue
        keep.append(ln)
    return env.preamble(f"transistors: {deck.name}") + \
        inline(ROOT / "spice" / "trokel_agc.sp") + "\n" + "\n".join(keep) + "\n"


# --- running ----------------------------------------------------------------------------

_ERR = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                  r"no such vector|singular matrix|unknown subckt|could not find",
                  re.I | re.M)


def ngspice(env, name, text, outputs):
    """Write DECK name.sp into the run's folder, run ngspice -b on it, return its log.
    FitError on a non-zero exit, an error in the log, or a missing output."""
    deck = env.dir / f"{name}.sp"
    deck.write_text(text)
    for o in outputs:
        (env.dir / o).unlink(missing_ok=True)
    note(f"ngspice {deck.name}")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=env.dir, capture_output=True,
                       text=True)
    log = r.stdout + r.stderr
    (env.dir / f"{name}.log").write_text(log)
    bad = _ERR.search(log)
    if r.returncode != 0 or bad:
        raise FitError(f"ngspice {deck.name} failed (exit {r.returncode}"
                       f"{', ' + bad.group(0).strip() if bad else ''}); see {name}.log")
    for o in outputs:
        if not (env.dir / o).is_file():
            raise FitError(f"ngspice {deck.name} wrote no {o}")
    return log


def log_values(log, names):
    vals = {}
    for m in re.finditer(r"^FIT\s+(\w+)\s+(\S+)\s*$", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            raise FitError(f"garbled value {m.group(0)!r}") from None
    miss = [n for n in names if n not in vals or not math.isfinite(vals[n])]
    if miss:
        raise FitError(f"no value for {', '.join(miss)} in the log")
    return vals


def raw_vectors(path, *names):
    plot = read_raw(path)[0]
    return [np.real(plot.vector(n)) for n in names]


# --- model ------------------------------------------------------------------------------

PARAM_ORDER = ("VG", "G_F", "I_O", "K_P", "K_N", "A_P", "A_N", "I_ATT", "T_D", "C_INT", "I_REL",
               "I_BOOST", "V_P", "T_PRE", "V_RAIL")


def params_svh(p, corner):
    items = []
    for k in PARAM_ORDER:
        v = p[k]
        if k == "VG":
            items.append(".VG('{" + ", ".join(f"{x:.6f}" for x in v) + "})")
        elif np.ndim(v):
            items.append(f".{k}('{{" + ", ".join(f"{x:.6e}" for x in v) + "})")
        else:
            items.append(f".{k}({v:.6e})")
    return (f"// model parameters fitted at corner {corner} by model/fit.py\n"
            "`define TROKEL_AGC_PARAMS \\\n    " + ", \\\n    ".join(items) + "\n")


def build_model(out_dir, params_dir=None):
    """Verilator build of model/tb_model.sv and model/trokel_agc.sv into OUT_DIR; with
    PARAMS_DIR, the parameters of its model_params.svh. Returns the binary."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "tb_model",
           "-Mdir", str(out_dir), "-o", "tb_model"]
    if params_dir is not None:
        cmd += ["-DTROKEL_FIT", f"-I{params_dir}"]
    cmd += [str(ROOT / "model" / "tb_model.sv"), str(ROOT / "model" / "trokel_agc.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (out_dir / "build.log").write_text(r.stdout + r.stderr)
    exe = out_dir / "tb_model"
    if r.returncode != 0 or not exe.is_file():
        raise FitError(f"Verilator build failed; see {out_dir / 'build.log'}:\n"
                       + (r.stdout + r.stderr)[-2000:])
    return exe


def run_model(exe, stim, out):
    Path(out).unlink(missing_ok=True)
    r = subprocess.run([str(exe), f"+stim={stim}", f"+out={out}", "+verilator+quiet"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise FitError(f"model run failed: {(r.stdout + r.stderr)[-1000:]}")
    return read_record(out)


# --- the whole fit ----------------------------------------------------------------------

def fit(env):
    p = {"V_RAIL": env.vdd}

    # gain law and I_O
    log = ngspice(env, "fit_gain", deck_gain(env), ["gain.raw"])
    p["I_O"] = log_values(log, ["io_floor"])["io_floor"]
    if not 0.5e-6 < p["I_O"] < 20e-6:
        raise FitError(f"standing output current {p['I_O']:.3g} A")
    vint, gdb = raw_vectors(env.dir / "gain.raw", "vv", "gg")
    vg, g_floor = gain_knots(vint, gdb)
    p["VG"] = vg
    p["G_F"] = 10 ** (g_floor / 20)
    note(f"gain floor {g_floor:+.2f} dB; VG = {', '.join(f'{x:.4f}' for x in vg)} V; local V_S "
         + ", ".join(f"{x * 1e3:.1f}" for x in local_vs(vg)) + " mV")

    # integrator, C_INT, comparator at 0, -15 and -30 dB, delay
    vmid = vg[3]
    vcmp = [vg[0] - 0.1 if k is None else vg[k] for k in GC_KNOT]
    log = ngspice(env, "fit_blocks", deck_blocks(env, vmid, vcmp, g_floor),
                  [f"cmp{n}.raw" for n in range(len(GC_DB))] + ["step.raw"])
    v = log_values(log, ["i_rel", "i_rel_boost", "c_int", "floor_mid", "floor_low"])
    if v["floor_mid"] > env.vdd / 2 or v["floor_low"] < env.vdd / 2:
        raise FitError(f"FLOOR reads {v['floor_mid']:.2f} V at VG[3] and {v['floor_low']:.2f} V "
                       f"below VG[0]")
    p["I_REL"], p["I_BOOST"] = v["i_rel"], v["i_rel_boost"] - v["i_rel"]
    p["C_INT"] = v["c_int"]
    if not (10e-9 < p["I_REL"] < 2e-6 and 0 < p["I_BOOST"] < 20e-6 and 1e-12 < p["C_INT"] < 1e-10):
        raise FitError(f"I_REL {p['I_REL']:.3g} A, I_BOOST {p['I_BOOST']:.3g} A, "
                       f"C_INT {p['C_INT']:.3g} F out of range")
    cs = []
    for n, g_db in enumerate(GC_DB):
        io, ia = raw_vectors(env.dir / f"cmp{n}.raw", "io", "iatt")
        if not np.all(np.diff(io) > 0):
            raise FitError(f"the comparator sweep at {g_db:g} dB: the output current does not rise")
        c = comparator_fit(io, ia - float(np.interp(0.0, io, ia)))
        cs.append(c)
        note(f"comparator at {g_db:g} dB: K {c['k_p'] * 1e6:.3f}/{c['k_n'] * 1e6:.3f} uA, "
             f"A {c['a_p']:.1f}/{c['a_n']:.1f}, I_att {c['i_att'] * 1e6:.3f} uA")
    for key, name in (("k_p", "K_P"), ("k_n", "K_N"), ("a_p", "A_P"), ("a_n", "A_N"),
                      ("i_att", "I_ATT")):
        p[name] = np.array([c[key] for c in cs])
    c = cs[0]
    plot = read_raw(env.dir / "step.raw")[0]
    t = np.real(plot.data[:, 0])
    ios, ias = np.real(plot.vector("io")), np.real(plot.vector("iatt"))
    ias = ias - float(np.interp(0.9e-6, t, ias))
    d_p = threshold_delay(t, ios, ias, c["k_p"], c["i_att"], 1.0, t_from=1e-6)
    d_n = threshold_delay(t, ios, ias, c["k_n"], c["i_att"], -1.0, t_from=5e-6)
    p["T_D"] = 0.5 * (d_p + d_n)
    note(f"comparator delay {d_p * 1e9:.1f}/{d_n * 1e9:.1f} ns on the floor")

    # preset
    ngspice(env, "fit_preset", deck_preset(env), ["preset.raw"])
    t, (vi,) = read_transient(env.dir / "preset.raw", "vint")
    start = (ROOT / "benches" / "lib" / "start.sp").read_text()
    tp, vp = deck_pwl(start, "VPRE", {"vdd": env.vdd})
    on = tp[np.flatnonzero(vp > env.vdd / 2)]
    if on.size == 0:
        raise FitError("benches/lib/start.sp: PRESET never rises")
    t_on, t_off = 0.5 * (tp[1] + tp[2]), on[-1]
    p["V_P"], p["T_PRE"] = preset_fit(t, vi, t_on, t_off - 5e-9, env.vdd)
    return p


def main():
    try:
        env = Env()
        p = fit(env)
        (env.dir / "model_params.svh").write_text(params_svh(p, env.corner))
        note("Verilator build of the model")
        exe = build_model(env.dir / "model_obj", env.dir)

        times = {}
        for bench in ("attack", "release"):
            t_stop, t_event, waves = stimulus(bench, env.vdd)
            stim = env.dir / f"model_{bench}.stim"
            stim.write_text(stim_text(t_stop, waves))
            t, y, _ = run_model(exe, stim, env.dir / f"model_{bench}.txt")
            times[bench] = time_or_refusal(t, y, t_event, bench, f"the model's {bench}")

        deck, t_event = bench_setup("attack")
        ngspice(env, "attack_tr", deck_from_bench(env, deck), ["attack.raw"])
        t, (y,) = read_transient(env.dir / "attack.raw", "iout")
        t_tr = time_or_refusal(t, y, t_event, "attack", "the transistors' attack")
    except (MeasureError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    # a refused time leaves its figures out (their rows are then not measured, which fails
    # them) and the others are printed, as the measure package does
    t_m = times["attack"]
    vs = local_vs(p["VG"])
    figures = []
    if t_m is not None and t_tr is not None:
        figures.append(("attack_err_pct", 100.0 * abs(t_m - t_tr) / t_tr))
    if t_m is not None:
        figures.append(("attack_us", t_m * 1e6))
    if t_tr is not None:
        figures.append(("attack_tr_us", t_tr * 1e6))
    if times["release"] is not None:
        figures.append(("release_us", times["release"] * 1e6))
    figures += [
        ("v_s0_mv", vs[0] * 1e3),
        ("vint0_v", p["VG"][0]),
        ("floor_gain_db", 20 * math.log10(p["G_F"])),
        ("i_o_ua", p["I_O"] * 1e6),
        ("k_p_ua", p["K_P"][0] * 1e6),
        ("k_n_ua", p["K_N"][0] * 1e6),
        ("a_p", p["A_P"][0]),
        ("a_n", p["A_N"][0]),
        ("i_att_ua", p["I_ATT"][0] * 1e6),
        ("k_p30_ua", p["K_P"][-1] * 1e6),
        ("k_n30_ua", p["K_N"][-1] * 1e6),
        ("a_p30", p["A_P"][-1]),
        ("a_n30", p["A_N"][-1]),
        ("i_att25_ua", p["I_ATT"][-2] * 1e6),
        ("i_att30_ua", p["I_ATT"][-1] * 1e6),
        ("t_d_ns", p["T_D"] * 1e9),
        ("i_rel_na", p["I_REL"] * 1e9),
        ("i_boost_ua", p["I_BOOST"] * 1e6),
        ("c_int_pf", p["C_INT"] * 1e12),
        ("v_p_v", p["V_P"]),
        ("t_pre_ns", p["T_PRE"] * 1e9),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
