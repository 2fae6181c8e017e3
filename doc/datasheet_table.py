"""Write the datasheet's results table from signoff runs.

    python3 doc/datasheet_table.py RUN_DIR [RUN_DIR ...] --run "WHAT RAN" [--datasheet doc/datasheet.md]
        [--view CONFIG:LABEL=TEXT ...] [--model-rows ROW,ROW]

Each RUN_DIR is a signoff output folder (build/signoff/NAME) holding
spec/values.csv (row, where, value, unit, netlist) and report.json. For every
row and corner the table gives the value, or the least and greatest over the
mismatch samples and swept points there, the view that made it (the netlist
column: schematic, extracted core, model) and the configuration. The table
replaces the lines between the markers "<!-- results: begin -->" and
"<!-- results: end -->" in the datasheet; the text around it is hand-written.
--view renames a configuration's netlist label (signoff labels a models run whose drawn
cells are extracted and the rest schematic "schematic"); --model-rows names the rows whose
figure the real-number model makes, shown with the view "model" (with the netlist in
brackets). A missing file, an empty table or a line that does not parse fails.
"""

import argparse
import csv
import json
import re
import sys
from collections import OrderedDict
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def read_run(folder):
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    report = folder / "report.json"
    if not values.is_file() or not report.is_file():
        sys.exit(f"datasheet_table: {folder} has no spec/values.csv or report.json")
    name = json.loads(report.read_text())["name"]
    rows = OrderedDict()
    with values.open(newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            sys.exit(f"datasheet_table: {values}: columns {reader.fieldnames}, need {sorted(need)}")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                v = float(line["value"])
            except ValueError:
                sys.exit(f"datasheet_table: {values}: value {line['value']!r} of {line['row']} does not parse")
            corner = line["where"].split()[0].rstrip(",")
            key = (line["row"], corner)
            e = rows.setdefault(key, {"vals": [], "unit": line["unit"], "views": set(), "n": 0})
            e["vals"].append(v)
            e["views"].add(line["netlist"])
            e["n"] += 1
            # a row judged on a statistic gives mean - 3 sigma and mean + 3 sigma
            stat = re.search(r"3sigma of (\d+) samples", line["where"])
            if stat:
                e["draws"] = f"mean -+ 3 sigma of {stat.group(1)}"
    if not rows:
        sys.exit(f"datasheet_table: {values} holds no value")
    return name, rows


def fmt(v):
    return f"{v:.4g}"


def view_of(name, row, views, renames, model_rows):
    names = sorted(renames.get((name, v), v) for v in views)
    text = ", ".join(names)
    return f"model, fitted from block runs of: {text}" if row in model_rows else text


def table(runs, what, renames=None, model_rows=()):
    renames = renames or {}
    out = [f"Made by `python3 doc/datasheet_table.py` from {what}.", "",
           "| configuration | row | corner | value | unit | draws or points | view |",
           "|---|---|---|---|---|---|---|"]
    for name, rows in runs:
        for (row, corner), e in rows.items():
            lo, hi = min(e["vals"]), max(e["vals"])
            val = fmt(lo) if lo == hi else f"{fmt(lo)} to {fmt(hi)}"
            out.append(f"| {name} | {row} | {corner} | {val} | {e['unit']} | {e.get('draws', e['n'])} | "
                       f"{view_of(name, row, e['views'], renames, model_rows)} |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--run", required=True, help="what ran: command, revision, where")
    ap.add_argument("--datasheet", default="doc/datasheet.md")
    ap.add_argument("--view", action="append", default=[], help="CONFIG:LABEL=TEXT")
    ap.add_argument("--model-rows", default="")
    a = ap.parse_args(argv)
    renames = {}
    for v in a.view:
        try:
            key, text = v.split("=", 1)
            config, label = key.split(":", 1)
        except ValueError:
            sys.exit(f"datasheet_table: --view {v!r} is not CONFIG:LABEL=TEXT")
        renames[(config, label)] = text
    model_rows = {r for r in a.model_rows.split(",") if r}
    runs = [read_run(r) for r in a.runs]
    path = Path(a.datasheet)
    text = path.read_text().split("\n")
    if BEGIN not in text or END not in text:
        sys.exit(f"datasheet_table: {path} lacks the markers {BEGIN} and {END}")
    i, j = text.index(BEGIN), text.index(END)
    path.write_text("\n".join(text[:i + 1] + table(runs, a.run, renames, model_rows) + text[j:]))
    print(f"datasheet_table: {sum(len(r) for _, r in runs)} row-corners into {path}")


if __name__ == "__main__":
    main()
