#!/usr/bin/env python3
# Key parameters table of the datasheet

import argparse
import csv
import datetime
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# what each bench simulates, for the netlist column
VIEWS = {
    "logic": "RTL",
    "cosim": "RTL, core extracted",
    "flow": "routed layout",
    "model": "model, core extracted",
    "core_loop": "core, full extraction",
    "rules": "drawn layout",
}
DEFAULT_VIEW = "core extracted"

# benches that no analog corner bears on
PLACES = {
    "logic": "one run",
    "flow": "slow and fast stdcell corners",
    "rules": "one run",
}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    if not path.exists():
        raise TableError(f"{path} is missing, run signoff run first")
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} has no rows or other columns than row, where, value, unit, netlist")
    values = {}
    for line in table:
        try:
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
        except ValueError:
            raise TableError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
    return values


def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    return f"at least {number(row['min'])}"


def meets(row, numbers):
    low = min(numbers) >= row["min"] if "min" in row else True
    high = max(numbers) <= row["max"] if "max" in row else True
    return low and high


def typical(points):
    nominal = [value for where, value in points if where == "tt"]
    if nominal:
        return nominal[0]
    samples = [value for where, value in points if where.startswith("tt ")]
    return statistics.median(samples) if samples else None


def coverage(points):
    corners = []
    samples = 0
    for where, _ in points:
        corner = where.split()[0]
        if corner not in corners:
            corners.append(corner)
        samples += " sample " in where
    text = ", ".join(corners)
    return f"{text}, {samples} samples" if samples else text


def table_lines(rows, values):
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Over", "View", "Bench", "Status"]
    lines = []
    for row in rows:
        if row.get("stretch"):
            continue
        if row["name"] not in values:
            raise TableError(f"row {row['name']} has no value in values.csv")
        points = values[row["name"]]
        numbers = [value for _, value in points]
        typ = typical(points)
        bench = row["figure"].split(".")[0]
        lines.append([
            row.get("about", row["name"]),
            limit(row),
            number(min(numbers)),
            "" if typ is None else number(typ),
            number(max(numbers)),
            row.get("unit", ""),
            PLACES.get(bench, coverage(points)),
            VIEWS.get(bench, DEFAULT_VIEW),
            bench,
            "met" if meets(row, numbers) else "open",
        ])
    return header, lines


def grid(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def text(line):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"

    out = [rule, text(header), rule.replace("-", "=")]
    for line in lines:
        out += [text(line), rule]
    return out


def checkout_commit(spec):
    """Commit of the checkout that holds a spec folder, so of the run."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spec, capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError(f"{spec} is not inside a git checkout, so the run's commit is unknown")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's key parameter table from signoff runs")
    parser.add_argument("--run", action="append", nargs=2, metavar=("CONFIG", "SPEC"), required=True,
                        help="a configuration and the spec folder that its signoff run left")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "parameters.rst")
    arguments = parser.parse_args()

    runs, header, lines = [], None, []
    for config, spec in arguments.run:
        config, spec = Path(config), Path(spec)
        values_file = spec / "values.csv"
        values = read_values(values_file)
        header, more = table_lines(rows_of(config), values)
        lines += more
        date = datetime.datetime.fromtimestamp(values_file.stat().st_mtime, datetime.timezone.utc)
        runs.append(f"``signoff run {config}`` of {date:%Y-%m-%d %H:%M} UTC at commit {checkout_commit(spec)}")
        print(f"datasheet_table: {len(more)} rows from {values_file}", flush=True)

    text = [
        ".. Generated by scripts/datasheet_table.py (make datasheet) from the",
        ".. spec/values.csv of each signoff run. Do not edit by hand.",
        "",
        f"From {' and '.join(runs)}.",
        "",
    ] + grid(header, lines)
    arguments.out.write_text("\n".join(text) + "\n")
    print(f"datasheet_table: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
