#!/usr/bin/env python3
# Output current model against the transistors

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from top_dc import ROOT, BenchError, TopBench, environment  # noqa: E402

from measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.model import (  # noqa: E402
    TEMP_REF_C,
    error_pct,
    fit_code_temperature,
    fit_code_term,
    fit_supply_term,
    fit_temperature_term,
    model_current,
    model_parameters,
)

MODULE = "mektrimbias_iout"
OSDI = ROOT / "build" / f"{MODULE}.osdi"
TEMP_SWEEP_C = (-20.0, 85.0, 1.0)
SUPPLY_SWEEP_V = (2.7, 3.6, 0.01)
CODES = (0, 63)
CODE_TEMPS_C = (TEMP_REF_C, -20.0, 85.0)


def model_card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model {MODULE}_fit {MODULE} {values}\n"


def run_model(bench, parameters, code):
    """The Verilog-A model over the temperature sweep, at the corner supply and the held code."""
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing, build it with make model")
    card = bench.folder / "model_card.spice"
    card.write_text(f"* model parameters fitted at {bench.settings['corner']}\n" + model_card(parameters))
    start, stop, step = TEMP_SWEEP_C
    deck = f"""* mektrimbias output current model at code {code}

.include {card}

VDDA vdda 0 {bench.settings['vdd']:g}
VIOUT iout 0 0
NIOUT vdda 0 iout {MODULE}_fit code={code}

.control
pre_osdi {OSDI}
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp {start:g} {stop:g} {step:g}
wrdata model_temp.txt i(viout)
.endc

.end
"""
    (bench.folder / "model_temp.txt").unlink(missing_ok=True)
    bench.simulate("model_temp", deck)
    try:
        data = read_wrdata(bench.folder / "model_temp.txt")
    except MeasureError as error:
        raise BenchError(f"model_temp: {error}") from None
    temps = list(data.values())[0]
    return temps, data["i(viout)"]


def main(arguments):
    settings = environment()
    bench = TopBench("model", settings, code_source=True)
    vdd = settings["vdd"]
    print(f"model: corner {settings['corner']}, {vdd:g} V, core top node v({bench.top_node})", flush=True)

    # calibrate at 27 C as the drift bench does
    code = bench.calibrate(temp=TEMP_REF_C)

    # sweep the held code over temperature and supply
    start, stop, step = TEMP_SWEEP_C
    temps, temp_current = bench.held_sweep(
        "model_temp_sweep", "temp", TEMP_REF_C, start, stop, step, code, temp=TEMP_REF_C
    )
    start, stop, step = SUPPLY_SWEEP_V
    volts, supply_current = bench.held_sweep(
        "model_supply_sweep", "VDDA", vdd, start, stop, step, code, temp=TEMP_REF_C
    )

    # sweep every code at 27 C and at both ends of the range
    by_temp = {}
    for temp in CODE_TEMPS_C:
        codes, by_temp[temp] = bench.held_sweep(
            f"model_code_sweep_{temp:+.0f}c".replace("+", "p").replace("-", "m"),
            "VCODE", code, CODES[0], CODES[1], 1, code, temp=temp,
        )
        print(
            f"model: codes at {temp:g} C, {by_temp[temp].min() * 1e6:.4f} to {by_temp[temp].max() * 1e6:.4f} uA",
            flush=True,
        )
    if not np.array_equal(codes, np.arange(CODES[0], CODES[1] + 1)):
        raise BenchError(f"the code sweep ran over {codes.tolist()}, not every code")

    # fit the model's terms
    code_term = fit_code_term(codes, by_temp[TEMP_REF_C])
    temperature_term = fit_temperature_term(temps, temp_current)
    supply_term = fit_supply_term(volts, supply_current, vdd)
    code_temperature = fit_code_temperature(codes, by_temp)
    parameters = model_parameters(code, code_term, temperature_term, code_temperature, supply_term, vdd)
    for name, value in parameters.items():
        print(f"model: {name} = {value:.6g}", flush=True)

    # run the model over the same temperatures
    model_temps, model_values = run_model(bench, parameters, code)
    error = error_pct(temps, temp_current, model_temps, model_values)
    worst = int(np.argmax(np.abs(model_values / temp_current - 1)))
    print(
        f"model: largest difference {error:.3f}% at {temps[worst]:g} C "
        f"({model_values[worst] * 1e6:.4f} uA against {temp_current[worst] * 1e6:.4f} uA), "
        f"{bench.runs} ngspice runs",
        flush=True,
    )

    # check the model's equation over every code at the three temperatures
    code_error = max(
        error_pct(codes, current, codes, model_current(parameters, codes, temp, vdd), f"codes at {temp:g} C")
        for temp, current in by_temp.items()
    )
    print(f"model: the equation follows every code at {', '.join(f'{t:g}' for t in by_temp)} C within {code_error:.3f}%")

    figure("error_pct", error)
    figure("code_error_pct", code_error)
    figure("code", code)
    figure("step_pct", parameters["step"] * 100)
    figure("tc1_ppm", temperature_term["tc1"] * 1e6)
    figure("tc_ppm", box_tc_ppm(model_temps, model_values, t_nominal=TEMP_REF_C))
    figure("line_pct_per_v", parameters["line"] * 100)


if __name__ == "__main__":
    run(main, errors=(BenchError,))
