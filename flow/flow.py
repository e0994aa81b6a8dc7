#!/usr/bin/env python3
# Stock flow of sar_cal

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.cli import figure, run  # noqa: E402

CONFIG = "flow/config.mk"
WORK = "build/flow"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
ROUTE_LOG = "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
TOOLS = ("make", "yosys", "openroad", "klayout")

# Take a slack of 1 ms or more as no path at all, because OpenSTA reports
# 1e30 s where nothing is constrained.
UNCONSTRAINED_S = 1e-3

TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACK_PITCH_UM = (0.48, 0.42)
LAYER_ADJUSTMENT = 0.3

SLACK_LINE = re.compile(r"^slack\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
UNANNOTATED_LINE = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
DERATES = {"early": 0.95, "late": 1.05}

TIMING_SCRIPT = """\
# {corner} corner in a session of its own
define_corners {corners}
{liberty}
read_db {{{odb}}}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
report_parasitic_annotation

# Time recovery and removal at the flops that rst_sync clears
set sta_recovery_removal_checks_enabled 1

# Stop on a missing scene, which would crash worst_slack_scene
set scene [sta::find_scene {corner}]
if {{$scene eq "NULL"}} {{
    puts stderr "no scene named {corner}"
    exit 1
}}
puts "slack {corner} max [sta::worst_slack_scene $scene max]"
puts "slack {corner} min [sta::worst_slack_scene $scene min]"
"""


def read_metric(path, key):
    """One number from a step's JSON log."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not a JSON log ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {key} is {value!r}, not a number")
    return value


def parse_slacks(text, corner, source="timing log"):
    """Setup and hold slack of one corner, in seconds, from a session's output."""
    slacks = {}
    unannotated = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = UNANNOTATED_LINE.match(line)
        if match:
            unannotated.append(int(match.group(1)))
            continue
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise MeasureError(f"{source}:{number}: garbled slack line {line!r}")
        name, check, value = match.groups()
        if check not in CHECKS:
            raise MeasureError(f"{source}:{number}: unknown check {check!r}")
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{source}:{number}: slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_S:
            raise MeasureError(f"{source}:{number}: {name} {CHECKS[check]} slack {value} s, no path is timed")
        if name != corner:
            raise MeasureError(f"{source}:{number}: slack of corner {name}, expected {corner}")
        if check in slacks:
            raise MeasureError(f"{source}:{number}: second {CHECKS[check]} slack of {corner}")
        slacks[check] = slack

    # Fail on parasitics that did not reach every driver
    if len(unannotated) != 2:
        raise MeasureError(f"{source}: no parasitic annotation report")
    if any(unannotated):
        raise MeasureError(f"{source}: {sum(unannotated)} drivers lack parasitics")

    # Require both checks
    for check, name in CHECKS.items():
        if check not in slacks:
            raise MeasureError(f"{source}: no {name} slack for corner {corner}")
    return slacks


def check_derates(text, source="final SDC"):
    """Fail unless the SDC keeps the 5% derate, early and late."""
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\d+(?:\.\d+)?)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1 or float(found[0]) != factor:
            raise MeasureError(f"{source}: no single {edge} derate of {factor}")


def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners, in ns."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasureError(f"no slack for corner {', '.join(missing)}")
    return {
        CHECKS[check]: min(by_corner[corner][check] for corner in CORNERS) * 1e9
        for check in CHECKS
    }


def flow_environment():
    """The environment for make, with no flags from a calling make."""
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def make_command(flow_home, *targets):
    return [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", *targets,
    ]


def flow_variables(flow_home, names):
    """Variables as the flow sees them, from its print- targets."""
    result = subprocess.run(
        make_command(flow_home, *(f"print-{name}" for name in names)),
        cwd=ROOT, env=flow_environment(), capture_output=True, text=True, timeout=120,
    )
    if result.returncode != 0:
        raise MeasureError(f"the flow cannot read {CONFIG}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(":")
        if separator and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise MeasureError(f"the flow gives no {name} for {CONFIG}")
    return values


def adjust_kit_scripts(platform_dir, folder):
    """Copies of the kit's track and FastRoute scripts with this design's values."""
    folder.mkdir(parents=True, exist_ok=True)

    # Put Metal1 to Metal5 on the cells' grid
    tracks = (Path(platform_dir) / "make_tracks.tcl").read_text().splitlines()
    x_pitch, y_pitch = TRACK_PITCH_UM
    changed = 0
    for index, line in enumerate(tracks):
        words = line.split()
        if len(words) > 1 and words[0] == "make_tracks" and words[1] in TRACK_LAYERS:
            tracks[index] = re.sub(r"-x_pitch \S+", f"-x_pitch {x_pitch}", line)
            tracks[index] = re.sub(r"-y_pitch \S+", f"-y_pitch {y_pitch}", tracks[index])
            changed += 1
    if changed != len(TRACK_LAYERS):
        raise MeasureError(f"{platform_dir}/make_tracks.tcl: {changed} of {len(TRACK_LAYERS)} layers found")
    (folder / "make_tracks.tcl").write_text("\n".join(tracks) + "\n")

    # Raise the layer adjustment of global routing
    fastroute = (Path(platform_dir) / "fastroute.tcl").read_text()
    fastroute, count = re.subn(
        r"^(set_global_routing_layer_adjustment \S+) \S+$",
        rf"\g<1> {LAYER_ADJUSTMENT}", fastroute, flags=re.MULTILINE,
    )
    if count != 1:
        raise MeasureError(f"{platform_dir}/fastroute.tcl: no single layer adjustment to change")
    (folder / "fastroute.tcl").write_text(fastroute)


def run_flow(flow_home, log_path):
    """Run make through every stage, echoing each stage as it starts."""
    stage = "synthesis"
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            make_command(flow_home), cwd=ROOT, env=flow_environment(),
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        for line in process.stdout:
            log.write(line)
            match = re.match(r"^Running \S+, stage (\S+)", line)
            if match:
                stage = match.group(1)
                print(f"flow: {stage}", flush=True)
        status = process.wait()
    if status != 0:
        tail = Path(log_path).read_text().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr, flush=True)
        raise MeasureError(f"the flow failed in {stage} (make exit {status}), see {log_path}")


def corner_slacks(corner, variables, results, folder):
    """Setup and hold slack of one corner from its own OpenROAD session."""
    liberty = "\n".join(
        f"read_liberty -corner {name} {{{path}}}"
        for name in variables["CORNERS"]
        for path in variables[f"{name.upper()}_LIB_FILES"]
    )
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(
        corner=corner, corners=" ".join(variables["CORNERS"]), liberty=liberty,
        odb=results / "6_final.odb", sdc=results / "6_final.sdc", spef=results / "6_final.spef",
    ))
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    log = folder / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the {corner} timing session failed (exit {result.returncode}), see {log}")
    return parse_slacks(result.stdout, corner, source=str(log))


def main(arguments):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasureError(f"no flow Makefile under FLOW_HOME ({flow_home})")

    # Read the corners and folders that the flow will use
    names = ["PLATFORM_DIR", "RESULTS_DIR", "LOG_DIR", "CORNERS"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(flow_home, names)
    missing = [corner for corner in CORNERS if corner not in variables["CORNERS"]]
    if missing:
        raise MeasureError(f"{CONFIG} sets no corner {', '.join(missing)}")
    results = ROOT / variables["RESULTS_DIR"][0]
    logs = ROOT / variables["LOG_DIR"][0]

    # Start from an empty work folder, so no earlier run is read
    work = ROOT / WORK
    shutil.rmtree(work, ignore_errors=True)
    adjust_kit_scripts(variables["PLATFORM_DIR"][0], work / "kit")

    print(f"flow: sar_cal on {Path(variables['PLATFORM_DIR'][0]).name}, corners {' '.join(CORNERS)}", flush=True)
    start = time.monotonic()
    run_flow(flow_home, work / "flow.log")
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # Read the router's violations
    violations = read_metric(logs / ROUTE_LOG, ROUTE_KEY)
    print(f"flow: {violations} routing violations", flush=True)

    # Check that the derate reached the final SDC
    final_sdc = results / "6_final.sdc"
    check_derates(final_sdc.read_text(), source=str(final_sdc))

    # Time each corner in its own session
    by_corner = {}
    for corner in CORNERS:
        by_corner[corner] = corner_slacks(corner, variables, results, work)
        print(
            f"flow: {corner} setup {by_corner[corner]['max'] * 1e9:.4f} ns, "
            f"hold {by_corner[corner]['min'] * 1e9:.4f} ns",
            flush=True,
        )
    worst = worst_slacks(by_corner)

    figure("setup_slack_ns", worst["setup"])
    figure("hold_slack_ns", worst["hold"])
    figure("route_violations", violations)


if __name__ == "__main__":
    run(main)
