#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import datetime
import importlib.util
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_wrdata  # noqa: E402
from measure.cli import run  # noqa: E402

DEFAULT_SPEC = Path("build/signoff/mektrimbias/spec")
DEFAULT_CONFIG = Path("signoff/mektrimbias.toml")
DEFAULT_OUT = Path("doc")
CORNERS = ("tt", "slow_cold", "fast_hot")
CORE = "ztc_core"
TRIM_BITS = 6

SIZE_INCHES = (6.0, 4.0)
DPI = 100
MAX_BYTES = 100_000
CAPTION_CHARACTERS = 110

# main's vdda ramp and start-up lie before rst_n is released at 62.5 us
MAIN_STARTUP_S = 60e-6


class PlotError(Exception):
    pass


def load_bench(name):
    """A bench's post script as a module, for its constants and readers."""
    path = ROOT / "benches" / f"{name}.py"
    specification = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# Run folders and their descriptions

def bench_rows(config):
    """Row names of each bench, from a configuration and the files it includes."""
    rows = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise PlotError(f"{path}: no such configuration file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            if "figure" not in spec or "name" not in spec:
                raise PlotError(f"{path}: a [[spec]] row has no name or figure")
            rows.setdefault(spec["figure"].split(".")[0], []).append(spec["name"])
    return rows


def read_values(spec):
    """Rows of the spec folder's values.csv, each a dict by column."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the run's netlists are unknown")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
        return list(reader)


def pick_run(spec, bench, corner):
    """The bench's folder at a corner, or its first sample there, or None."""
    plain = Path(spec) / bench / corner
    if plain.is_dir():
        return plain
    samples = []
    for folder in (Path(spec) / bench).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            samples.append((int(match.group(1)), folder))
    return min(samples)[1] if samples else None


def corner_runs(spec, bench, corners=CORNERS):
    """The bench's folder at each corner that has one, at least one in all."""
    runs = [folder for folder in (pick_run(spec, bench, corner) for corner in corners) if folder is not None]
    if not runs:
        raise PlotError(f"{Path(spec) / bench}: no run folder at {', '.join(corners)}")
    return runs


def core_netlist(folder):
    """How the run simulated the core: 'extracted' or 'schematic', from its cells file."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the core's netlist is unknown")
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith(f"* {CORE},") and "extracted" in line:
            return "extracted"
        if line.strip() == f"* {CORE}":
            return "schematic"
    raise PlotError(f"{path}: names no {CORE}")


def describe(folder, rows, values):
    """Bench, place, core netlist, values.csv netlist and date of one run folder."""
    folder = Path(folder)
    bench = folder.parent.name
    place = folder.name.replace("_sample_", " sample ")
    names = rows.get(bench, [])
    labels = sorted({entry["netlist"] for entry in values if entry["row"] in names and entry["where"] == place})
    if not labels:
        raise PlotError(f"values.csv has no row of bench {bench} at {place}")
    date = datetime.datetime.fromtimestamp(folder.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    return {
        "bench": bench,
        "place": place,
        "core": core_netlist(folder),
        "netlist": "/".join(labels),
        "date": date,
    }


def caption(descriptions):
    """One line naming the runs: bench, places, core netlist and date."""
    def field(key):
        values = [description[key] for description in descriptions]
        if len(set(values)) == 1:
            return values[0]
        return ", ".join(f"{description['place']} {description[key]}" for description in descriptions)

    benches = sorted({description["bench"] for description in descriptions})
    places = ", ".join(description["place"] for description in descriptions)
    return (f"signoff run, {'/'.join(benches)} at {places}; {CORE} {field('core')}, "
            f"other blocks schematic; run of {field('date')}")


# Series from the run files

def held_sweep(folder, stem, scale, start, stop):
    """Held current over a swept variable, the halves joined at the held point.

    A half is missing where the held point lies at an end of the sweep, so
    the joined axis must reach both ends.
    """
    axes, currents = [], []
    for half in ("down", "up"):
        path = Path(folder) / f"{stem}_{half}.txt"
        if not path.exists():
            continue
        data = read_wrdata(path, ["i(viout)"])
        if scale not in data:
            raise PlotError(f"{path}: the scale is {next(iter(data))}, not {scale}")
        axes.append(data[scale])
        currents.append(data["i(viout)"])
    if not axes:
        raise PlotError(f"{folder}: neither {stem}_down.txt nor {stem}_up.txt is there")
    axis, index = np.unique(np.concatenate(axes), return_index=True)
    current = np.concatenate(currents)[index]
    tolerance = 1e-6 * max(abs(start), abs(stop), 1.0)
    if axis[0] > start + tolerance or axis[-1] < stop - tolerance:
        raise PlotError(f"{folder}: {stem} runs {axis[0]:g} to {axis[-1]:g}, not {start:g} to {stop:g}")
    return axis, current


def drift_series(folder):
    start, stop, _ = load_bench("drift").SWEEP_C
    return held_sweep(folder, "drift_sweep", "temp-sweep", start, stop)


def line_series(folder):
    start, stop, _ = load_bench("line").SWEEP_V
    return held_sweep(folder, "line_sweep", "v-sweep", start, stop)


def trim_series(folder):
    """Current of each code near the end of its slot, as the trim bench reads it."""
    trim = load_bench("trim")
    data = read_wrdata(Path(folder) / "trim_tran.txt", ["i(viout)", "v(top)", "v(xstart.kick)"])
    codes, currents, _ = trim.sample_codes(data)
    return codes, currents


def loop_series(folder):
    """Magnitude of the self-bias loop's return ratio against frequency."""
    data = read_wrdata(Path(folder) / "loop_ac.txt", ["ratio"])
    if not np.iscomplexobj(data["ratio"]):
        raise PlotError(f"{folder}/loop_ac.txt: ratio is not complex")
    return data["frequency"], np.abs(data["ratio"])


def startup_series(folder):
    """Output current, V_TOP and, where saved, vdda from power-up on."""
    folder = Path(folder)
    if folder.parent.name == "startup":
        data = read_wrdata(folder / "startup_tran.txt", ["i(viout)", "v(top)", "v(vdda)"])
        return {"time": data["time"], "iout": data["i(viout)"], "top": data["v(top)"], "vdda": data["v(vdda)"]}
    data = read_wrdata(folder / "main.txt", ["i(viout)", "v(xdut.top)"])
    early = data["time"] <= MAIN_STARTUP_S
    if np.count_nonzero(early) < 2:
        raise PlotError(f"{folder}/main.txt holds no start-up before {MAIN_STARTUP_S * 1e6:g} us")
    return {"time": data["time"][early], "iout": data["i(viout)"][early], "top": data["v(xdut.top)"][early], "vdda": None}


def calibration_series(folder):
    """Output current, pad voltage and trim code against time."""
    bits = [f"v(trim{bit})" for bit in reversed(range(TRIM_BITS))]
    data = read_wrdata(Path(folder) / "main.txt", ["i(viout)", "v(pad)", "v(vddd)", *bits])
    threshold = 0.5 * data["v(vddd)"]
    code = np.zeros(data["time"].size, dtype=int)
    for name in bits:
        code = 2 * code + (data[name] > threshold)
    return {"time": data["time"], "iout": data["i(viout)"], "pad": data["v(pad)"], "code": code}


def startup_run(spec):
    """The start-up bench's first run folder, else main at tt."""
    for corner in CORNERS:
        folder = pick_run(spec, "startup", corner)
        if folder is not None:
            return folder
    folder = pick_run(spec, "main", "tt")
    if folder is None:
        raise PlotError(f"{spec}: neither a startup run nor main at tt")
    return folder


# Drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError(
            f"matplotlib is not installed for {sys.executable}, so nothing can be drawn "
            "(--no-draw checks the inputs alone)"
        ) from None
    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def new_figure(plt, title, rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    figure.suptitle(title, fontsize=11)
    return figure, axes[:, 0]


def save(figure, path, note, generator_note):
    lines = textwrap.wrap(note, CAPTION_CHARACTERS)
    figure.text(0.5, 0.01, "\n".join(lines), ha="center", va="bottom", fontsize=7)
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Description": generator_note})
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"datasheet_plots: wrote {path}, {size // 1000} kB", flush=True)


def draw_corners(plt, series, title, xlabel, ylabel, scale=1e6, log_x=False):
    figure, (axes,) = new_figure(plt, title)
    for place, (axis, values) in series:
        axes.plot(axis, values * scale, label=place)
    if log_x:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return figure


def draw_startup(plt, data):
    figure, (current, voltage) = new_figure(plt, "Start-up transient", rows=2)
    time = data["time"] * 1e6
    current.plot(time, data["iout"] * 1e6)
    current.set_ylabel("iout (uA)")
    voltage.plot(time, data["top"], label="V_TOP")
    if data["vdda"] is not None:
        voltage.plot(time, data["vdda"], label="vdda")
        voltage.legend(fontsize=8)
    voltage.set_ylabel("V_TOP (V)" if data["vdda"] is None else "voltage (V)")
    voltage.set_xlabel("time (us)")
    for axes in (current, voltage):
        axes.grid(True, alpha=0.3)
    return figure


def draw_calibration(plt, data):
    figure, (current, pad, code) = new_figure(plt, "Calibration", rows=3)
    time = data["time"] * 1e6
    current.plot(time, data["iout"] * 1e6)
    current.set_ylabel("iout (uA)")
    pad.plot(time, data["pad"])
    pad.set_ylabel("pad (V)")
    code.step(time, data["code"], where="post")
    code.set_ylabel("code")
    code.set_ylim(-2, 2 ** TRIM_BITS + 1)
    code.set_xlabel("time (us)")
    for axes in (current, pad, code):
        axes.grid(True, alpha=0.3)
    return figure


# Plots

def plan(spec, rows, values):
    """Each plot's file name, its series and the caption of the runs it shows."""
    plots = []

    def corners_plot(name, bench, reader):
        runs = corner_runs(spec, bench)
        series = []
        for folder in runs:
            axis, readings = reader(folder)
            if axis.size < 2:
                raise PlotError(f"{folder}: {axis.size} point, too few to draw")
            print(f"datasheet_plots: read {bench}/{folder.name}, {axis.size} points "
                  f"from {axis[0]:g} to {axis[-1]:g}, values {readings.min():.4g} to {readings.max():.4g}", flush=True)
            series.append((folder.name.replace("_sample_", " sample "), (axis, readings)))
        notes = caption([describe(folder, rows, values) for folder in runs])
        plots.append((name, series, notes))

    corners_plot("drift", "drift", drift_series)
    corners_plot("line", "line", line_series)
    corners_plot("trim", "trim", trim_series)
    corners_plot("loop", "loop", loop_series)

    folder = startup_run(spec)
    data = startup_series(folder)
    if data["time"].size < 2:
        raise PlotError(f"{folder}: {data['time'].size} point, too few to draw")
    print(f"datasheet_plots: read {folder.parent.name}/{folder.name} for the start-up, "
          f"{data['iout'][-1] * 1e6:.4g} uA at {data['time'][-1] * 1e6:g} us", flush=True)
    plots.append(("startup", data, caption([describe(folder, rows, values)])))

    folder = pick_run(spec, "main", "tt")
    if folder is None:
        raise PlotError(f"{Path(spec) / 'main'}: no run folder at tt")
    data = calibration_series(folder)
    if data["time"].size < 2:
        raise PlotError(f"{folder}: {data['time'].size} point, too few to draw")
    print(f"datasheet_plots: read main/{folder.name} for the calibration, code {data['code'][-1]} "
          f"and {data['iout'][-1] * 1e6:.4g} uA at {data['time'][-1] * 1e6:g} us", flush=True)
    plots.append(("calibration", data, caption([describe(folder, rows, values)])))
    return plots


def draw(plt, name, series):
    if name == "drift":
        return draw_corners(plt, series, "Held current against temperature", "temperature (C)", "iout (uA)")
    if name == "line":
        return draw_corners(plt, series, "Held current against supply", "vdda (V)", "iout (uA)")
    if name == "trim":
        return draw_corners(plt, series, "Current against trim code", "code", "iout (uA)")
    if name == "loop":
        decibels = [(place, (frequency, 20 * np.log10(magnitude))) for place, (frequency, magnitude) in series]
        return draw_corners(plt, decibels, "Return ratio of the self-bias loop", "frequency (Hz)", "|T| (dB)",
                            scale=1.0, log_x=True)
    if name == "startup":
        return draw_startup(plt, series)
    return draw_calibration(plt, series)


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run's spec folder.")
    parser.add_argument("spec", nargs="?", type=Path, default=ROOT / DEFAULT_SPEC)
    parser.add_argument("--config", type=Path, default=ROOT / DEFAULT_CONFIG)
    parser.add_argument("--out", type=Path, default=ROOT / DEFAULT_OUT)
    parser.add_argument("--no-draw", action="store_true", help="read every input and draw nothing")
    options = parser.parse_args(arguments)

    # fail on a missing plotter before reading anything
    plt = None if options.no_draw else pyplot()

    if not options.spec.is_dir():
        raise PlotError(f"{options.spec}: no such folder, run signoff first")
    rows = bench_rows(options.config)
    values = read_values(options.spec)
    plots = plan(options.spec, rows, values)
    for name, _, notes in plots:
        print(f"datasheet_plots: {name}: {notes}", flush=True)
    if plt is None:
        return

    for name, series, notes in plots:
        figure = draw(plt, name, series)
        generator = f"drawn by scripts/datasheet_plots.py from {options.spec}"
        save(figure, options.out / f"datasheet_{name}.png", notes, generator)
        plt.close(figure)


if __name__ == "__main__":
    run(main, errors=(PlotError,))
