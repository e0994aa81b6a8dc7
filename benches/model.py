#!/usr/bin/env python3
# Output current model against the transistors

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from top_dc import ROOT, START_MATCH, SWEEP_RELTOL, BenchError, TopBench, environment  # noqa: E402

from measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.model import (  # noqa: E402
    GATE_WIDTH_V,
    NEIGHBOURS,
    TEMP_REF_C,
    VDD_LOW,
    error_pct,
    fit_code_temperature,
    fit_code_term,
    fit_headroom,
    fit_supply_terms,
    fit_temperature_term,
    headroom_error_pct,
    model_current,
    model_parameters,
)

MODULE = "mektrimbias_iout"
OSDI = ROOT / "build" / f"{MODULE}.osdi"
TEMP_SWEEP_C = (-20.0, 85.0, 1.0)
SUPPLY_TOP_V = 3.6
SUPPLY_STEP_V = 0.01
CODES = (0, 63)
CODE_TEMPS_C = (TEMP_REF_C, -20.0, 85.0)
HEADROOM_STEP_V = 0.005

# The supply sweeps run down past the collapse of the core. At tt the
# current climbs from 10.4 uA at 2.0 V to 12.2 uA at 1.85 V and is back to
# 9.2 uA at 1.5 V, so the sweep has left the band there at every corner.
SUPPLY_FLOOR_V = 1.5

# line of the top bench's deck that the headroom run replaces
LOAD_LINE = "XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u"

# no current, for the model's own check
OFF_FRACTION = 1e-4


def label(temp):
    return f"{temp:+.0f}c".replace("+", "p").replace("-", "m")


def replace_line(deck, old, new, name):
    if deck.count(old) != 1:
        raise BenchError(f"{name}: the top bench's deck does not hold the line {old!r} once")
    return deck.replace(old, new)


def code_sweep(bench, held, temp):
    """Current of every code but the held one, from runs that start on its neighbours."""
    sides = []
    if held > CODES[0]:
        sides.append(("below", held - 1, CODES[0]))
    if held < CODES[1]:
        sides.append(("above", held + 1, CODES[1]))

    # each side starts from its own operating point, so no run holds the held code
    codes, current = [], []
    for side, first, last in sides:
        name = f"model_codes_{label(temp)}_{side}"
        if first == last:
            values = bench.operating_point(f"{name}_held", first, calibrating=False, temp=temp)
            axis, values = np.array([float(first)]), np.array([values["iout"]])
        else:
            axis, values = bench.held_sweep(
                name, "VCODE", first, min(first, last), max(first, last), 1, first, temp=temp
            )
        codes.append(axis)
        current.append(values)
    codes, current = np.concatenate(codes), np.concatenate(current)
    order = np.argsort(codes)
    codes, current = codes[order], current[order]

    expected = [code for code in range(CODES[0], CODES[1] + 1) if code != held]
    if not np.array_equal(codes, expected):
        raise BenchError(f"the code sweeps at {temp:g} C ran over {codes.tolist()}, not every code but {held}")
    print(
        f"model: codes but {held} at {temp:g} C, {current.min() * 1e6:.4f} to {current.max() * 1e6:.4f} uA",
        flush=True,
    )
    return codes, current


def headroom_sweep(bench, code):
    """Current of the held code over vdda less v(iout), from the load's own voltage up to vdda."""
    vdd = bench.settings["vdd"]
    values = bench.operating_point("model_headroom_held", code, calibrating=False, temp=TEMP_REF_C)
    match = re.search(r"^\.nodeset v\(iout\)=(\S+)$", bench.seed.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"model_headroom_held: {bench.seed.name} gives no voltage of iout")
    load_volts = float(match.group(1))

    # sweep a source in place of the column diode, on a grid that ends at vdda
    points = int(np.floor((vdd - load_volts) / HEADROOM_STEP_V + 1e-9))
    start = vdd - points * HEADROOM_STEP_V
    vectors = ["i(viout)"] + [f"v({node})" for node in bench.switch_nodes]
    control = [
        f"option temp={TEMP_REF_C:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {' '.join(vectors)}",
        f"dc VLOAD {start:.6g} {vdd:g} {HEADROOM_STEP_V:g}",
        f"wrdata model_headroom.txt {' '.join(vectors)}",
    ]
    title = f"{bench.bench} iout swept to vdda, code {code:06b} held"
    deck = bench.deck(title, code, False, "\n".join(control), SWEEP_RELTOL)
    deck = replace_line(deck, LOAD_LINE, f"VLOAD iout_load 0 {start:.6g}", "model_headroom")
    (bench.folder / "model_headroom.txt").unlink(missing_ok=True)
    bench.simulate("model_headroom", deck)
    try:
        data = read_wrdata(bench.folder / "model_headroom.txt")
    except MeasureError as error:
        raise BenchError(f"model_headroom: {error}") from None
    volts = list(data.values())[0]
    current = data["i(viout)"]

    # check the sweep against the held point
    if abs(volts[0] - start) > 1e-6 or abs(volts[-1] - vdd) > 1e-6:
        raise BenchError(
            f"model_headroom: the sweep runs {volts[0]:g} to {volts[-1]:g} V, expected {start:g} to {vdd:g} V"
        )
    start_error = current[0] / values["iout"] - 1
    if abs(start_error) > START_MATCH:
        raise BenchError(f"model_headroom: the sweep starts {start_error:+.2%} off the held operating point")
    bench.check_switches("model_headroom", np.full(volts.shape, code), np.full(volts.shape, vdd), data)

    print(
        f"model: iout from {load_volts:.3f} V (column diode) to vdda, "
        f"{current[0] * 1e6:.4f} down to {current[-1] * 1e6:.4f} uA",
        flush=True,
    )
    return load_volts, volts, current, values["iout"]


def supply_codes(held):
    """The codes next to the held one, one each side, or the two nearest at an end of the range."""
    if held == CODES[0]:
        return [held + 1, held + 2]
    if held == CODES[1]:
        return [held - 2, held - 1]
    return [held - 1, held + 1]


def supply_sweep(bench, code, name):
    """Current of a held code from the floor of the supply sweep up to its top, at 27 C."""
    volts, current = bench.held_sweep(
        name,
        "VDDA",
        bench.settings["vdd"],
        SUPPLY_FLOOR_V,
        SUPPLY_TOP_V,
        SUPPLY_STEP_V,
        code,
        temp=TEMP_REF_C,
        whole=False,
    )
    bench.check_current(name, current[volts >= VDD_LOW - 1e-9])
    print(
        f"model: code {code} over the supply, {np.interp(VDD_LOW, volts, current) * 1e6:.4f} uA at {VDD_LOW:g} V, "
        f"{current.max() * 1e6:.4f} uA at most, {current[0] * 1e6:.4f} uA at {volts[0]:g} V",
        flush=True,
    )
    return volts, current


def tree_commit():
    """The commit of the tree the bench runs in, for the card's head."""
    try:
        commit = subprocess.run(
            ["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True, check=True
        ).stdout.strip()
        changes = subprocess.run(
            ["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
            capture_output=True,
            text=True,
            check=True,
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def model_card(parameters, corner, vdd, origin):
    names = list(parameters)
    lines = [
        f"* {MODULE} model card, corner {corner}, fitted at {vdd:g} V",
        f"* Generated by the model bench (signoff sim signoff/mektrimbias.toml model --corner {corner}) from {origin}.",
        f".model {MODULE}_fit {MODULE}",
    ]
    # four parameters to a line
    for first in range(0, len(names), 4):
        lines.append("+ " + " ".join(f"{name}={parameters[name]:.9g}" for name in names[first : first + 4]))
    return "\n".join(lines) + "\n"


def run_model(bench, parameters, code, load_volts, headroom_start):
    """The Verilog-A model over temperature, iout voltage and supply, at the held code."""
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing, build it with make model")
    vdd = bench.settings["vdd"]
    card = bench.folder / "model_card.spice"
    card.write_text(model_card(parameters, bench.settings["corner"], vdd, tree_commit()))
    start, stop, step = TEMP_SWEEP_C
    deck = f"""* mektrimbias output current model at code {code}

.include {card}

VDDA vdda 0 {vdd:g}
VLOAD load 0 {load_volts:.6g}
VIOUT iout load 0
NIOUT vdda 0 iout {MODULE}_fit code={code}

.control
pre_osdi {OSDI}
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp {start:g} {stop:g} {step:g}
wrdata model_temp.txt i(viout)
dc VLOAD {headroom_start:.6g} {vdd:g} {HEADROOM_STEP_V:g}
wrdata model_iout.txt i(viout)
dc VDDA 0 {SUPPLY_TOP_V:g} {SUPPLY_STEP_V:g}
wrdata model_supply.txt i(viout)
.endc

.end
"""
    outputs = ("model_temp", "model_iout", "model_supply")
    for output in outputs:
        (bench.folder / f"{output}.txt").unlink(missing_ok=True)
    bench.simulate("model_run", deck)
    sweeps = {}
    for output in outputs:
        try:
            data = read_wrdata(bench.folder / f"{output}.txt")
        except MeasureError as error:
            raise BenchError(f"{output}: {error}") from None
        sweeps[output] = (list(data.values())[0], data["i(viout)"])
    return sweeps


def check_gate(parameters, volts, current):
    """Fail unless the compiled model is off up to the collapse supply and on at the top of the sweep."""
    full = current[-1]
    below = volts <= parameters["vdd_collapse"]
    if not np.any(below) or full <= 0:
        raise BenchError("model_supply: the supply sweep does not reach below vdd_collapse and up to its top")
    largest = np.max(np.abs(current[below]))
    if largest > OFF_FRACTION * full:
        raise BenchError(
            f"model_supply: the model gives {largest * 1e6:.4g} uA at or below "
            f"vdd_collapse {parameters['vdd_collapse']:.3f} V"
        )
    print(
        f"model: the model gives at most {largest * 1e9:.3g} nA up to {parameters['vdd_collapse']:.4f} V",
        flush=True,
    )


def supply_error(volts, current, model_volts, model, low, high, what):
    """error_pct over the points of the held code's supply sweep from low up to high."""
    inside = (volts >= low - 1e-6) & (volts <= high + 1e-6)
    chosen = (model_volts >= low - 1e-6) & (model_volts <= high + 1e-6)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{what}: the held code's supply sweep has no points from {low:.3f} to {high:.3f} V")
    try:
        return error_pct(volts[inside], current[inside], model_volts[chosen], model[chosen], what)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def main(arguments):
    settings = environment()
    bench = TopBench("model", settings, code_source=True)
    vdd = settings["vdd"]
    print(f"model: corner {settings['corner']}, {vdd:g} V, core top node v({bench.top_node})", flush=True)

    # calibrate at 27 C as the drift bench does
    code = bench.calibrate(temp=TEMP_REF_C)

    # sweep every other code at 27 C and at both ends of the range
    by_temp = {}
    for temp in CODE_TEMPS_C:
        codes, by_temp[temp] = code_sweep(bench, code, temp)

    # supply at the codes next to the held one, for the fit
    neighbours = supply_codes(code)
    neighbour_sweeps = [supply_sweep(bench, each, f"model_supply_{each:06b}") for each in neighbours]

    # output headroom at the held code
    load_volts, iout_volts, headroom_current, full = headroom_sweep(bench, code)

    # fit the model's terms, none from the held code's temperature or supply sweep
    code_term = fit_code_term(codes, by_temp[TEMP_REF_C])
    code_temperature = fit_code_temperature(codes, by_temp, code)
    supply_terms = fit_supply_terms(neighbour_sweeps, vdd)
    headroom = fit_headroom((vdd - iout_volts)[::-1], headroom_current[::-1], full)
    parameters = model_parameters(code, code_term, code_temperature, supply_terms, headroom, vdd)
    for name, value in parameters.items():
        print(f"model: {name} = {value:.6g}", flush=True)

    # the held code over temperature and supply, for the comparison only
    start, stop, step = TEMP_SWEEP_C
    temps, temp_current = bench.held_sweep(
        "model_temp_sweep", "temp", TEMP_REF_C, start, stop, step, code, temp=TEMP_REF_C
    )
    volts, supply_current = supply_sweep(bench, code, "model_supply_sweep")

    # run the compiled model
    sweeps = run_model(bench, parameters, code, load_volts, iout_volts[0])
    model_temps, model_values = sweeps["model_temp"]
    error = error_pct(temps, temp_current, model_temps, model_values)
    worst = int(np.argmax(np.abs(model_values / temp_current - 1)))
    print(
        f"model: largest difference {error:.3f}% at {temps[worst]:g} C "
        f"({model_values[worst] * 1e6:.4f} uA against {temp_current[worst] * 1e6:.4f} uA), "
        f"{bench.runs} ngspice runs",
        flush=True,
    )
    model_iout, model_headroom = sweeps["model_iout"]
    headroom_error = headroom_error_pct(iout_volts, headroom_current, model_iout, model_headroom, full)
    print(
        f"model: vsat {parameters['vsat'] * 1e3:.1f} mV follows iout up to vdda "
        f"within {headroom_error:.2f}% of full current",
        flush=True,
    )
    model_volts, model_supply = sweeps["model_supply"]
    check_gate(parameters, model_volts, model_supply)

    # the held code's supply sweep, in the specified range and below it
    supply_error_pct = supply_error(
        volts, supply_current, model_volts, model_supply, VDD_LOW, SUPPLY_TOP_V, "model_supply"
    )
    opened = parameters["vdd_collapse"] + GATE_WIDTH_V
    below = VDD_LOW - SUPPLY_STEP_V / 2
    low_error_pct = supply_error(volts, supply_current, model_volts, model_supply, opened, below, "model_low_supply")
    print(
        f"model: the held code's supply sweep follows the model within {supply_error_pct:.3f}% "
        f"from {VDD_LOW:g} to {SUPPLY_TOP_V:g} V, and within {low_error_pct:.3f}% from {opened:.3f} "
        f"up to {VDD_LOW:g} V (collapse at {parameters['vdd_collapse']:.3f} V, "
        f"pole at {parameters['vdd_pole']:.3f} V, fitted on codes {' and '.join(map(str, neighbours))})",
        flush=True,
    )

    # check the model's equation over every code swept at the three temperatures
    code_error = max(
        error_pct(
            codes, current, codes, model_current(parameters, codes, temp, vdd, load_volts), f"codes at {temp:g} C"
        )
        for temp, current in by_temp.items()
    )
    print(f"model: the equation follows the codes at {', '.join(f'{t:g}' for t in by_temp)} C within {code_error:.3f}%")

    print(
        f"model: tc1 {code_temperature['tc1'] * 1e6:.2f} ppm/C and tc2 {code_temperature['tc2'] * 1e6:.4f} ppm/C2 "
        f"at the held code, from codes {max(code - NEIGHBOURS, CODES[0])} to "
        f"{min(code + NEIGHBOURS, CODES[1])} without it",
        flush=True,
    )
    held_tc1 = fit_temperature_term(temps, temp_current)["tc1"]

    figure("error_pct", error)
    figure("code_error_pct", code_error)
    figure("headroom_error_pct", headroom_error)
    figure("code", code)
    figure("step_pct", parameters["step"] * 100)
    figure("tc1_ppm", held_tc1 * 1e6)
    figure("tc_ppm", box_tc_ppm(model_temps, model_values, t_nominal=TEMP_REF_C))
    figure("supply_error_pct", supply_error_pct)
    figure("low_supply_error_pct", low_error_pct)
    figure("line_pct_per_v", parameters["line"] * 100)
    figure("low_rise_pct", parameters["low_rise"] * 100)
    figure("vdd_pole_v", parameters["vdd_pole"])
    figure("vdd_collapse_v", parameters["vdd_collapse"])
    figure("vsat_mv", parameters["vsat"] * 1e3)


if __name__ == "__main__":
    run(main, errors=(BenchError,))
