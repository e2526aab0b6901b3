#!/usr/bin/env python3
"""Writes the datasheet's generated parts (doc/datasheet.md) from the reports that `signoff run` leaves.

Two parts, each between its own marker comments, everything between them rewritten:
  datasheet_rows   the specification's check, one line a row: its figure, limit, the figure at tt, ss_hot and
                   ff_cold, the bench and run that made it, and its status (met; not met; stretch; pending);
  datasheet_reach  the reference range that locks at each corner: the model bench's reach_lo_ghz and
                   reach_hi_ghz (the VCO's reach from band 15 at vlo to band 0 at vhi) divided by N = 32.

Inputs, for each configuration (NAME=FOLDER, by default mystrobe=build/signoff/mystrobe and
ilfd=build/signoff/ilfd): FOLDER/report.json (verdict, and checks.spec.items: each row's name, status and the
pending reason where signoff/pending lists it) and FOLDER/spec/values.csv (row, where, value, unit, netlist: the
figure at each corner, and each mismatch sample); the model bench's printed figures in
FOLDER/spec/model/CORNER/command.log of the first configuration. The rows, their limits, units, corners and
stretch flags come from the configuration files (signoff/NAME.toml and the locked limits file it includes).
A missing or unreadable report, a row of the configuration that the report does not judge, a figure that does not
parse, a corner that is not the configuration's, a row that passed with no figure, missing datasheet markers or a
missing reach: each is an error (exit 1), and the datasheet is left as it was; never a blank table.

Usage (after CI's `make test`, from the project's root):
    python3 benches/datasheet_rows.py --label "CI's run of a9aeb5f" [--datasheet doc/datasheet.md]
        [--report mystrobe=build/signoff/mystrobe --report ilfd=build/signoff/ilfd]
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N = 32
CORNERS = ("tt", "ss_hot", "ff_cold")
MARK = "<!-- {part}: {end} -->"


class SheetError(Exception):
    pass


def config_rows(config):
    """The configuration's rows in order ({name: row}), its corners and the file names read: the locked limits file
    first (its rows' order is signoff's), then the configuration's own rows."""
    path = ROOT / config
    try:
        own = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{config}: {error}")
    docs = []
    for inc in ([own["include"]] if isinstance(own.get("include"), str) else own.get("include", [])):
        try:
            docs.append(tomllib.loads((ROOT / inc).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SheetError(f"{inc}: {error}")
    docs.append(own)
    rows, corners = {}, []
    for doc in docs:
        corners += [c["name"] for c in doc.get("corner", [])]
        for row in doc.get("spec", []):
            rows[row["name"]] = row
    if not rows or not corners:
        raise SheetError(f"{config}: no rows or no corners")
    return rows, corners


def read_report(folder):
    """report.json's verdict, {row: item} of checks.spec, the check's notes, and values.csv as {row: [(where,
    value, unit, netlist)]}."""
    folder = ROOT / folder
    report, values = folder / "report.json", folder / "spec" / "values.csv"
    for path in (report, values):
        if not path.exists():
            raise SheetError(f"{path} is missing: run `signoff run` first")
    try:
        data = json.loads(report.read_text())
        items = data["checks"]["spec"]["items"]
        notes = [n for n in data["checks"]["spec"].get("notes", []) if isinstance(n, str)]
        verdict = data["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SheetError(f"{report}: not a signoff report with a spec check ({error})")
    judged = {}
    for item in items:
        name = item.get("name")
        if not isinstance(name, str) or item.get("status") not in ("pass", "fail"):
            raise SheetError(f"{report}: unread item {item}")
        if "/" not in name:                        # pending/ROW and the like are about the pending list
            judged[name] = item
    table = {}
    with values.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise SheetError(f"{values}: header is not row,where,value,unit,netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SheetError(f"{values}: row {line.get('row')} at {line.get('where')}: value "
                                 f"'{line.get('value')}' is not a number")
            if not math.isfinite(value):
                raise SheetError(f"{values}: row {line['row']} at {line['where']}: value {value}")
            table.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return verdict, judged, notes, table


def fmt(x):
    """A figure as signoff prints it: up to 5 significant digits, no trailing zeros."""
    if x == int(x) and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        text = f"{fmt(lo)} to {fmt(hi)}{unit}"
    elif lo is not None:
        text = f"≥ {fmt(lo)}{unit}"
    elif hi is not None:
        text = f"≤ {fmt(hi)}{unit}"
    else:
        raise SheetError(f"row {row['name']}: no min or max")
    if row.get("samples"):
        text += f", {row['samples']} samples"
    return text


def corner_cells(name, row, values, corners):
    """The figure cell of each of CORNERS: the value, or least to greatest over samples (wherever the report has
    one); '-' where the row is not judged and has none; 'no figure' where it is judged and the report has none."""
    # a row with mismatch samples and no corners is judged at the typical corner (signoff help spec)
    judged_at = row.get("corners", ["tt"] if row.get("samples") else corners)
    at = {}
    for where, value, _, _ in values:
        # a corner's own value, or one of its samples ("ss_hot_sample_1": the corner, then a separator and more)
        found = [c for c in corners if where == c or (where.startswith(c) and not where[len(c)].isalnum())]
        corner = max(found, key=len) if found else None
        if corner is None:
            raise SheetError(f"row {name}: values.csv's 'where' {where!r} is not a corner of the configuration")
        at.setdefault(corner, []).append(value)
    cells = []
    for c in CORNERS:
        if c not in at:
            cells.append("-" if c not in corners or c not in judged_at else "no figure")
        elif len(at[c]) == 1:
            cells.append(fmt(at[c][0]))
        else:
            cells.append(f"{fmt(min(at[c]))} to {fmt(max(at[c]))} ({len(at[c])} samples)")
    return cells


def stretch_text(name, notes, folder):
    """A stretch row gates nothing and is no item of the report: its status is signoff's own note on it."""
    said = [n for n in notes if re.match(rf"stretch row {re.escape(name)}\b", n)]
    if len(said) != 1:
        raise SheetError(f"{folder}/report.json: {len(said)} notes on stretch row {name}, not one")
    rest = said[0][len(f"stretch row {name}"):].lstrip(",: ")
    return "stretch, " + rest.replace("|", "/")


def status_text(row, item, values):
    netlists = {v[3] for v in values}
    on = " on the schematic" if "schematic" in netlists else ""
    pending = item.get("pending")
    if item["status"] == "pass":
        if not values:
            raise SheetError(f"row {row['name']}: passed with no figure in values.csv")
        return f"met{on}"
    if not values:
        return "pending (not measured)" if pending else "**not met** (not measured)"
    return "**not met** (pending)" if pending else "**not met**"


def rows_table(configs, label):
    lines = []
    verdicts = []
    for k, (name, (config, folder)) in enumerate(configs.items()):
        rows, corners = config_rows(config)
        verdict, judged, notes, table = read_report(folder)
        verdicts.append(f"{folder}/report.json: {name}, verdict {verdict}")
        for row_name, row in rows.items():
            values = table.get(row_name, [])
            if row.get("stretch"):
                status = stretch_text(row_name, notes, folder)
            else:
                item = judged.get(row_name)
                if item is None:
                    raise SheetError(f"{folder}/report.json does not judge row {row_name} of {config}")
                status = status_text(row, item, values)
            figure = row["figure"]
            bench = figure.split(".")[0]
            run = f"{bench} bench, {label}" + (f" ({Path(config).name})" if k else "")
            cells = corner_cells(row_name, row, values, corners)
            lines.append(f"| {row_name} | {figure} | {limit_text(row)} | {' | '.join(cells)} | {run} | {status} |")
    head = [f"Generated by benches/datasheet_rows.py from {label} (" + "; ".join(verdicts) + "): do not edit by "
            "hand between these markers; run it again after a CI run.", "",
            "| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench and run | Status |",
            "|---|---|---|---|---|---|---|---|"]
    return "\n".join(head + lines)


def reach_table(folder, label):
    lines = [f"Generated by benches/datasheet_rows.py from the model bench's reach_lo_ghz and reach_hi_ghz in "
             f"{label} ({folder}/spec/model/CORNER/command.log), divided by N = {N}.", "",
             "| Corner | VCO reach (GHz) | Reference that locks (MHz) | Run |", "|---|---|---|---|"]
    for c in CORNERS:
        log = ROOT / folder / "spec" / "model" / c / "command.log"
        if not log.exists():
            raise SheetError(f"{log} is missing: the model bench did not run at {c}")
        text = log.read_text(errors="replace")
        got = {}
        for key in ("reach_lo_ghz", "reach_hi_ghz"):
            m = re.findall(rf"(?m)^\s*{key}\s*=\s*([-+0-9.eE]+)\s*$", text)
            if len(m) != 1:
                raise SheetError(f"{log}: {key} printed {len(m)} times, not once")
            got[key] = float(m[0])
            if not (math.isfinite(got[key]) and got[key] > 0):
                raise SheetError(f"{log}: {key} = {m[0]}")
        lo, hi = got["reach_lo_ghz"], got["reach_hi_ghz"]
        if lo >= hi:
            raise SheetError(f"{log}: reach_lo_ghz {lo} is not below reach_hi_ghz {hi}")
        lines.append(f"| {c} | {lo:.4f} to {hi:.4f} | {lo * 1e3 / N:.2f} to {hi * 1e3 / N:.2f} | model bench, "
                     f"{label} |")
    return "\n".join(lines)


def splice(text, part, body):
    begin, end = MARK.format(part=part, end="begin"), MARK.format(part=part, end="end")
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SheetError(f"the datasheet has no single '{begin}' ... '{end}' pair")
    a, b = text.index(begin) + len(begin), text.index(end)
    return text[:a] + "\n" + body + "\n" + text[b:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--label", required=True, help="the run the reports come from, e.g. \"CI's run of a9aeb5f\"")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--report", action="append", metavar="NAME=FOLDER",
                        help="a configuration's report folder; signoff/NAME.toml is its configuration")
    parser.add_argument("--config", action="append", metavar="NAME=FILE", default=[],
                        help="another configuration file for NAME (the tests' small ones)")
    args = parser.parse_args(argv)
    reports = args.report or ["mystrobe=build/signoff/mystrobe", "ilfd=build/signoff/ilfd"]
    configs = {}
    for spec in reports:
        name, sep, folder = spec.partition("=")
        if not sep or not name or not folder:
            print(f"datasheet_rows.py: --report '{spec}' is not NAME=FOLDER", file=sys.stderr)
            return 1
        configs[name] = (f"signoff/{name}.toml", folder.rstrip("/"))
    for spec in args.config:
        name, sep, path = spec.partition("=")
        if not sep or name not in configs:
            print(f"datasheet_rows.py: --config '{spec}' names no --report", file=sys.stderr)
            return 1
        configs[name] = (path, configs[name][1])
    sheet = ROOT / args.datasheet
    try:
        if not args.label.strip():
            raise SheetError("--label is empty: name the run")
        text = sheet.read_text()
        text = splice(text, "datasheet_rows", rows_table(configs, args.label))
        first = next(iter(configs.values()))[1]
        text = splice(text, "datasheet_reach", reach_table(first, args.label))
    except (SheetError, OSError) as error:
        print(f"datasheet_rows.py: {error}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    print(f"datasheet_rows.py: {args.datasheet} written from {args.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
