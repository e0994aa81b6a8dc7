#!/usr/bin/env python3
# Corner crossings run

import argparse
import csv
import datetime
import os
import re
import signal
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/crossings")
CONFIG = FOLDER / "crossings.toml"

# Every crossing keeps vddd at 1.08 V, the hardest input for level_up.
CORNERS = [
    {"name": "ss_hot_low", "process": "ss", "vdd": 2.7, "temp": 85, "passives": "wcs", "vddd": 1.08},
    {"name": "ff_cold_low", "process": "ff", "vdd": 2.7, "temp": -20, "passives": "bcs", "vddd": 1.08},
    {"name": "ff_hot_low", "process": "ff", "vdd": 2.7, "temp": 85, "passives": "bcs", "vddd": 1.08},
    {"name": "ss_bcs_cold_low", "process": "ss", "vdd": 2.7, "temp": -20, "passives": "bcs", "vddd": 1.08},
    {"name": "ff_wcs_hot_high", "process": "ff", "vdd": 3.6, "temp": 85, "passives": "wcs", "vddd": 1.08},
]

BLOCK_DECKS = {
    "comparator": "benches/blocks/comparator_tb.spice",
    "level_up": "benches/blocks/level_up_tb.spice",
    "level_down": "benches/blocks/level_down_tb.spice",
}

# block, bench, time-out of one run in minutes
JOBS = [
    ("ztc_core", "loop", 10),
    ("ztc_core", "trim", 10),
    ("startup", "startup", 10),
    ("comparator", "comparator", 10),
    ("level_up", "level_up", 5),
    ("level_down", "level_down", 5),
    ("whole circuit", "main", 20),
]

# figures shown in the table, the rest go to figures.csv
SHOWN = {
    "loop": ["t_dc", "min_return_distance", "v_lower", "v_wanted", "v_kick"],
    "trim": ["iout_code0_ua", "iout_code63_ua", "range_low_pct", "range_high_pct"],
    "startup": ["settle_us", "final_error_pct", "kick_end_v"],
    "comparator": ["offset_mv", "hysteresis_mv", "delay_rise_1mv_us", "delay_fall_1mv_us", "enable_us",
                   "idd_on_ua", "out_high_v", "out_low_v", "dout_high_v", "dout_low_v"],
    "level_up": ["delay_ns", "out_high_v", "out_low_v", "outn_high_v", "outn_low_v", "idda_na", "iddd_na"],
    "level_down": ["delay_ns", "out_high_v", "out_low_v", "iddd_na", "out_absent_v", "lv_gate_max_v"],
    "main": ["code", "cal_cycles", "idd_ua", "top_undershoot_pct", "pad_settle_mv"],
}

# The locked startup row is judged on mismatch samples only, which this
# run leaves out, so the crossings judge the nominal sample on a row of their own.
EXTRA_ROWS = """
[[spec]]
name = "startup_nominal"
about = "Settling to 1% of the final current after a 10 us supply ramp, nominal sample"
figure = "startup.settle_us"
max = 50
unit = "us"
"""

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class CrossingError(Exception):
    pass


def corner_block(corner):
    passives = corner["passives"]
    return (
        "\n[[corner]]\n"
        f'name = "{corner["name"]}"\n'
        f'process = "{corner["process"]}"\n'
        f"vdd = {corner['vdd']}\n"
        f"temp = {corner['temp']}\n"
        f'res = "{passives}"\n'
        f'cap = "{passives}"\n'
        f'hbt = "{passives}"\n'
        f"params = {{vddd = {corner['vddd']}}}\n"
    )


def block_deck(source, target):
    """Copy a block bench so that it follows the corner's supplies and temperature."""
    text = (ROOT / source).read_text()
    replaced = {
        ".param vdda_v=3.3 vddd_v=1.2\n": ".param vdda_v={vdd} vddd_v={vddd}\n",
        ".temp 27\n": "",
        ".include ../../spice/": ".include $ROOT/spice/",
    }
    for old, new in replaced.items():
        if old not in text:
            raise CrossingError(f"{source}: no line '{old.strip()}' to replace, so the bench would keep its own corner")
        text = text.replace(old, new)
    target.write_text(text)


def write_config():
    decks = ROOT / FOLDER / "decks"
    decks.mkdir(parents=True, exist_ok=True)

    # copy the block benches
    benches = ""
    for name, source in BLOCK_DECKS.items():
        target = decks / Path(source).name
        block_deck(source, target)
        benches += f'\n[[bench]]\nname = "{name}"\ndeck = "{FOLDER / "decks" / target.name}"\nminutes = 10\n'

    # write the configuration
    text = 'include = "signoff/mektrimbias.toml"\nname = "crossings"\n'
    text += "".join(corner_block(corner) for corner in CORNERS)
    text += benches + EXTRA_ROWS
    (ROOT / CONFIG).write_text(text)
    print(f"crossings: wrote {CONFIG}", flush=True)

    # check it before any run
    result = subprocess.run(["signoff", "validate", str(CONFIG)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"signoff validate {CONFIG} failed:\n{result.stdout}{result.stderr}")


def read_figures(folder):
    """Figures printed by the deck and its post script, in the order printed."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_rows(output, table):
    """Rows judged by the run, as signoff prints them, checked against its table.md."""
    rows = []
    for line in output.splitlines():
        match = ROW.match(line)
        if match:
            rows.append({"name": match.group(1), "status": match.group(2), "text": match.group(3)})
    listed = len(table.read_text().splitlines()) - 2 if table.exists() else 0
    if listed != len(rows):
        raise CrossingError(f"{table} lists {listed} rows, the output of signoff sim {len(rows)}")
    return rows


def run_job(block, bench, minutes, corner):
    out = FOLDER / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    log = ROOT / FOLDER / "runs" / f"{bench}.{corner}.log"
    started = datetime.datetime.now()

    # signoff times its own runs, so this limit only catches a hung one
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=120 * minutes)
        status = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        output, _ = process.communicate()
        output += f"\ntimed out after {2 * minutes} minutes\n"
        status = "time-out"
    seconds = (datetime.datetime.now() - started).total_seconds()
    log.write_text(" ".join(command) + "\n" + output)

    # gather what the run left
    run_folder = ROOT / out / "spec" / bench / corner
    figures = read_figures(run_folder)
    errors = [line.split("; see ")[0] for line in output.splitlines()
              if line.startswith(f"{bench} {corner}: ") and "=" not in line or line.startswith("SIGNOFF")]
    try:
        rows = read_rows(output, ROOT / out / "spec" / "table.md")
    except CrossingError as error:
        rows = []
        errors.insert(0, str(error))
        status = status if status else "unread rows"
    return {
        "block": block, "bench": bench, "corner": corner, "status": status, "seconds": seconds,
        "figures": figures, "rows": rows, "errors": errors, "log": log.relative_to(ROOT),
    }


def run_all(jobs, parallel):
    """Run the jobs, at most parallel at a time, each in its own folder."""
    results = [None] * len(jobs)
    pending = list(enumerate(jobs))
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                index, job = pending.pop(0)
            print(f"crossings: {job[1]} at {job[3]}", flush=True)
            result = run_job(*job)
            results[index] = result
            verdict = "ran" if result["status"] == 0 else f"failed ({result['status']})"
            print(f"crossings: {job[1]} at {job[3]} {verdict} in {result['seconds']:.0f} s", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(parallel)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def corner_text(corner):
    return (f"{corner['process']} MOS, {corner['passives']} passives, {corner['temp']} C, "
            f"vdda {corner['vdd']} V, vddd {corner['vddd']} V")


def outcome(result):
    if result["status"] == "time-out":
        return "time-out"
    if any(row["status"].startswith("missed") for row in result["rows"]):
        return "misses a row"
    if result["status"] != 0 or any(not row["status"].startswith("met") for row in result["rows"]):
        status = result["status"]
        return f"error (exit {status})" if isinstance(status, int) else f"error ({status})"
    return "rows met" if result["rows"] else "ran"


def row_text(row):
    if row["status"].startswith("not measured"):
        return f"{row['name']} not measured"
    value = row["text"].rsplit(" at ", 1)[0]
    return f"{row['name']} {value}, {row['status'].split(' on the ')[0]}"


def write_table(results, started):
    lines = [
        "# Corner crossings",
        "",
        f"Run of `make crossings` started {started:%Y-%m-%d %H:%M}, netlists as the configuration gives them (ztc_core extracted), nominal sample (seed 1).",
        "Each line is one `signoff sim build/crossings/crossings.toml BENCH --corner CORNER --samples 0`.",
        "",
        "| Corner | Process and conditions |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {corner_text(corner)} |" for corner in CORNERS]
    lines += ["", "| Block | Bench | Corner | Outcome | Rows | Figures |", "|---|---|---|---|---|---|"]
    for result in results:
        rows = "<br>".join(row_text(row) for row in result["rows"]) or "none"
        shown = [f"{name} {result['figures'][name]:.4g}" for name in SHOWN.get(result["bench"], [])
                 if name in result["figures"]]
        if outcome(result).startswith(("error", "time-out")):
            shown += result["errors"][:2] or [f"see {result['log']}"]
        lines.append(f"| {result['block']} | {result['bench']} | {result['corner']} | {outcome(result)} | "
                     f"{rows} | {'<br>'.join(shown) or 'none'} |")
    (ROOT / FOLDER / "crossings.md").write_text("\n".join(lines) + "\n")

    # every figure, one line a run and figure
    with open(ROOT / FOLDER / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "status", "figure", "value"])
        for result in results:
            for name, value in result["figures"].items():
                writer.writerow([result["bench"], result["corner"], result["status"], name, value])
    print(f"crossings: wrote {FOLDER / 'crossings.md'} and {FOLDER / 'figures.csv'}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("-j", type=int, default=2, choices=(1, 2), help="simulations at a time")
    options = parser.parse_args()

    started = datetime.datetime.now()
    try:
        write_config()
    except (CrossingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # one job a bench and crossing
    names = [corner["name"] for corner in CORNERS]
    for name in options.corner or []:
        if name not in names:
            print(f"error: no crossing {name}; there are {', '.join(names)}", file=sys.stderr)
            return 1
    jobs = [(block, bench, minutes, corner)
            for block, bench, minutes in JOBS if not options.bench or bench in options.bench
            for corner in names if not options.corner or corner in options.corner]
    if not jobs:
        print("error: no bench to run", file=sys.stderr)
        return 1
    (ROOT / FOLDER / "runs").mkdir(parents=True, exist_ok=True)

    try:
        results = run_all(jobs, options.j)
        write_table(results, started)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # report the runs that did not pass
    missed = [result for result in results if outcome(result) not in ("ran", "rows met")]
    for result in missed:
        print(f"crossings: {result['bench']} at {result['corner']}: {outcome(result)}, see {result['log']}", flush=True)
    print(f"crossings: {len(results) - len(missed)} of {len(results)} runs ran and met their rows", flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
