#!/usr/bin/env python3
"""Coupling symmetry of the drawn gain cell's differential nets.

A layout aid, not a sign-off check: it is run by hand after
`signoff extract signoff/trokel_gaincell.toml`, outside CI and `make test`.

    python3 layout/symmetry.py [build/extracted/trokel_gaincell.spice] [--tol-ff 0.3] [--tol-rel 0.1]

A differential cell drawn as two mirror images couples every other net X
equally to both nets of a pair: C(X,P) = C(X,N) for (OUTP,OUTN), (RP,RN),
(INP,INN), (XA,XB), (XAC,XBC) and the cascodes' sources (NOA,NOB),
(NRA,NRB). Between two pairs the mirror maps P to N on both, so the direct
terms C(Pa,Pb) = C(Na,Nb) and the cross terms C(Pa,Nb) = C(Na,Pb) must
agree. A row is flagged when the difference exceeds both tol-ff and tol-rel
of the larger value. The exit status is 1 when a row is flagged.
"""

import argparse
import re
import sys
from collections import defaultdict

PAIRS = [("OUTP", "OUTN"), ("RP", "RN"), ("INP", "INN"), ("XA", "XB"), ("XAC", "XBC"), ("NOA", "NOB"), ("NRA", "NRB")]


def read_caps(path):
    """Coupling capacitors of the extracted subcircuit, in fF, by unordered net pair."""
    caps = defaultdict(float)
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        tok = line.split()
        if len(tok) < 4 or not tok[0].upper().startswith("C"):
            continue
        a, b = tok[1].upper(), tok[2].upper()
        if a == b:
            continue
        caps[frozenset((a, b))] += float(tok[3]) * 1e15
    return caps


def rows(caps):
    """(label P, C P, label N, C N) for every comparison the mirror asks for."""
    nets = sorted({n for k in caps for n in k})
    diff = {n for p in PAIRS for n in p}
    c = lambda a, b: caps.get(frozenset((a, b)), 0.0)
    out = []
    for p, n in PAIRS:
        for x in nets:
            if x in diff:
                continue
            cp, cn = c(x, p), c(x, n)
            if cp or cn:
                out.append((f"{x}-{p}", cp, f"{x}-{n}", cn))
    for i, (pa, na) in enumerate(PAIRS):
        for pb, nb in PAIRS[i + 1:]:
            out.append((f"{pa}-{pb}", c(pa, pb), f"{na}-{nb}", c(na, nb)))
            out.append((f"{pa}-{nb}", c(pa, nb), f"{na}-{pb}", c(na, pb)))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spice", nargs="?", default="build/extracted/trokel_gaincell.spice")
    ap.add_argument("--tol-ff", type=float, default=0.3)
    ap.add_argument("--tol-rel", type=float, default=0.1)
    args = ap.parse_args()
    caps = read_caps(args.spice)
    bad = 0
    print(f"{'P side':<12}{'fF':>8}   {'N side':<12}{'fF':>8}{'diff':>8}")
    for lp, cp, ln, cn in rows(caps):
        d = abs(cp - cn)
        flag = d > max(args.tol_ff, args.tol_rel * max(cp, cn))
        bad += flag
        print(f"{lp:<12}{cp:8.2f}   {ln:<12}{cn:8.2f}{d:8.2f}{'  <--' if flag else ''}")
    c = lambda a, b: caps.get(frozenset((a, b)), 0.0)
    print(", ".join(f"{p}-{n} {c(p, n):.2f} fF" for p, n in PAIRS))
    print(f"{bad} row(s) over {args.tol_ff} fF and {args.tol_rel:.0%}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
