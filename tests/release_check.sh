#!/usr/bin/env bash
# The release bench at typical, run by ngspice on its own, and its measure.
# Exits 0 with the figure when the measure gives one; non-zero, with the
# measure's one-line reason ("no figure: ..."), when it refuses. The planted
# fault release_sink_open uses it (design review R8): with the release sink
# open the output never returns to the knee, and the measure must refuse.
set -euo pipefail
cd "$(dirname "$0")/.."
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
sed "s|^write release.raw|write $tmp/release.raw|" benches/release.sp > "$tmp/release.sp"
ngspice -b "$tmp/release.sp" > "$tmp/ngspice.log" 2>&1 || { tail -n 20 "$tmp/ngspice.log"; exit 2; }
python3 -m measure release --raw "$tmp/release.raw" --t-event 20e-6 2>&1
