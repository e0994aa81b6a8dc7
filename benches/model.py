#!/usr/bin/env python3
# Output current model against the transistors

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from top_dc import RAMP_S, ROOT, START_MATCH, SWEEP_RELTOL, BenchError, TopBench, environment  # noqa: E402

from measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.model import (  # noqa: E402
    NEIGHBOURS,
    TEMP_REF_C,
    core_ok_supply,
    error_pct,
    fit_code_temperature,
    fit_code_term,
    fit_headroom,
    fit_supply_term,
    fit_temperature_term,
    headroom_error_pct,
    model_current,
    model_parameters,
)

MODULE = "mektrimbias_iout"
OSDI = ROOT / "build" / f"{MODULE}.osdi"
TEMP_SWEEP_C = (-20.0, 85.0, 1.0)
SUPPLY_SWEEP_V = (2.7, 3.6, 0.01)
CODES = (0, 63)
CODE_TEMPS_C = (TEMP_REF_C, -20.0, 85.0)
HEADROOM_STEP_V = 0.005

# lines of the top bench's deck that the headroom and core_ok runs replace
LOAD_LINE = "XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u"
RAMP_LINE = f"VDDA vdda 0 pwl(0 0 {RAMP_S:g} {{vdd}})"

# Slow supply ramp for the rise of core_ok. At 10 mV/us the rise read
# 8 mV later than at 2 mV/us at tt, so the ramp runs at 2 mV/us from just
# below the start-up kick to the lowest specified supply.
SENSE_START_V = 1.8
SENSE_END_V = 2.7
SENSE_RATE_V_PER_S = 2e3
SENSE_STEP_S = 0.5e-6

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


def core_ok_ramp(bench, code):
    """vdda at which core_ok rises, on a slow ramp at the corner temperature with the code held."""
    end = RAMP_S + (SENSE_END_V - SENSE_START_V) / SENSE_RATE_V_PER_S
    control = [
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {SENSE_STEP_S:g} {end:g} 0 {SENSE_STEP_S:g}",
        "wrdata model_core_ok.txt v(vdda) v(core_ok)",
    ]
    title = f"{bench.bench} slow supply ramp, code {code:06b} held"
    deck = bench.deck(title, code, False, "\n".join(control), ramp=True)
    supply = f"VDDA vdda 0 pwl(0 0 {RAMP_S:g} {SENSE_START_V:g} {end:g} {SENSE_END_V:g})"
    deck = replace_line(deck, RAMP_LINE, supply, "model_core_ok")
    (bench.folder / "model_core_ok.txt").unlink(missing_ok=True)
    bench.simulate("model_core_ok", deck)
    try:
        data = read_wrdata(bench.folder / "model_core_ok.txt")
        time = list(data.values())[0]
        gate = core_ok_supply(time, data["v(vdda)"], data["v(core_ok)"], bench.settings["vddd"])
    except MeasureError as error:
        raise BenchError(f"model_core_ok: {error}") from None
    print(
        f"model: core_ok rises at {gate['vdd_ok']:.4f} V on a {SENSE_RATE_V_PER_S * 1e-3:g} mV/us ramp "
        f"at {bench.settings['temp']:g} C",
        flush=True,
    )
    return gate


def model_card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model {MODULE}_fit {MODULE} {values}\n"


def run_model(bench, parameters, code, load_volts, headroom_start):
    """The Verilog-A model over temperature, iout voltage and supply, at the held code."""
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing, build it with make model")
    card = bench.folder / "model_card.spice"
    card.write_text(f"* model parameters fitted at {bench.settings['corner']}\n" + model_card(parameters))
    vdd = bench.settings["vdd"]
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
dc VDDA 0 {vdd:g} 0.01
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
    """Fail unless the compiled model is off up to the core_ok supply and on at the corner supply."""
    full = current[-1]
    below = volts <= parameters["vdd_ok"]
    if not np.any(below) or full <= 0:
        raise BenchError("model_supply: the supply sweep does not reach below vdd_ok and up to vdda")
    largest = np.max(np.abs(current[below]))
    if largest > OFF_FRACTION * full:
        raise BenchError(
            f"model_supply: the model gives {largest * 1e6:.4g} uA at or below vdd_ok {parameters['vdd_ok']:.3f} V"
        )
    print(f"model: the model gives at most {largest * 1e9:.3g} nA up to {parameters['vdd_ok']:.4f} V", flush=True)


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

    # supply, output headroom and core_ok at the held code
    start, stop, step = SUPPLY_SWEEP_V
    volts, supply_current = bench.held_sweep(
        "model_supply_sweep", "VDDA", vdd, start, stop, step, code, temp=TEMP_REF_C
    )
    load_volts, iout_volts, headroom_current, full = headroom_sweep(bench, code)
    gate = core_ok_ramp(bench, code)

    # fit the model's terms, none from the held code's temperature sweep
    code_term = fit_code_term(codes, by_temp[TEMP_REF_C])
    code_temperature = fit_code_temperature(codes, by_temp, code)
    supply_term = fit_supply_term(volts, supply_current, vdd)
    headroom = fit_headroom((vdd - iout_volts)[::-1], headroom_current[::-1], full)
    parameters = model_parameters(code, code_term, code_temperature, supply_term, headroom, gate, vdd)
    for name, value in parameters.items():
        print(f"model: {name} = {value:.6g}", flush=True)

    # the held code over temperature, for the comparison only
    start, stop, step = TEMP_SWEEP_C
    temps, temp_current = bench.held_sweep(
        "model_temp_sweep", "temp", TEMP_REF_C, start, stop, step, code, temp=TEMP_REF_C
    )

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
    check_gate(parameters, *sweeps["model_supply"])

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
    figure("line_pct_per_v", parameters["line"] * 100)
    figure("vsat_mv", parameters["vsat"] * 1e3)
    figure("vdd_ok_v", parameters["vdd_ok"])


if __name__ == "__main__":
    run(main, errors=(BenchError,))
