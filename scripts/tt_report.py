#!/usr/bin/env python3
# Summary of the typical-corner run

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row ([A-Za-z0-9_]+), ([^:]+): (.*)$")
FIGURES = re.compile(r"^main tt: (.*)$")
GATE = "function_typical"


def own_out_of_reach(config):
    """Rows of the project's own that carry recorded attempts."""
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"] for row in rows if row.get("out_of_reach")}


def pending_rows(path, name):
    """Row names that signoff/pending holds open for this configuration."""
    prefix = f"{name}:spec:"
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(prefix):
            rows.add(key[len(prefix):])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("--config", default="signoff/mektrimbias.toml")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args()

    out_of_reach = own_out_of_reach(arguments.config)
    pending = pending_rows(arguments.pending, Path(arguments.config).stem)
    lines = Path(arguments.log).read_text().splitlines()

    # read the delivered current
    figures = {}
    for line in lines:
        match = FIGURES.match(line)
        if match:
            for item in match.group(1).split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
    if "iout_ua" not in figures:
        print("tt: the main run printed no iout_ua, so it did not finish", file=sys.stderr)
        return 1

    # label each row as signoff judged it
    gate = None
    print()
    print(f"delivered current at tt: {figures['iout_ua']} uA (code {figures.get('code', '?')})")
    for line in lines:
        match = ROW.match(line)
        if not match:
            continue
        name, status, detail = match.groups()
        if name == GATE:
            gate = status.startswith("met")
        if status.startswith("met"):
            label = "met"
        elif name in out_of_reach:
            label = "out of reach, with its records in doc/failures.rst"
        elif name in pending:
            label = "open, listed in signoff/pending"
        else:
            label = "MISSED, not listed as open"
        print(f"  {name:<24} {label}: {detail}")

    if gate is None:
        print(f"tt: the run printed no row {GATE}", file=sys.stderr)
        return 1
    print(f"tt: {GATE} {'holds' if gate else 'is missed'}. This is a look at one corner, not a sign-off.")
    return 0 if gate else 1


if __name__ == "__main__":
    sys.exit(main())
