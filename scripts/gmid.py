#!/usr/bin/env python3
# hv MOS gm/ID tables

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS_UM = (0.45, 1.0, 2.0, 5.0)
WIDTH_UM = 10.0
VDS = 1.0
TEMPS_C = (-20.0, 27.0, 85.0)

# |VGS| sweeps: coarse for the tables, fine for the ZTC crossings
TABLE_SWEEP = (0.1, 3.0, 0.01)
ZTC_SWEEP = (0.2, 2.0, 0.001)

# the PSP instance inside the kit's subcircuit
OPERATING_POINT = ("ids", "gm", "vdss", "vth", "cgg", "cgsol", "cgdol", "fug")

DECK = """\
* {title}
.lib {models}/cornerMOShv.lib mos_tt
.temp {temp:g}

XM1 d g 0 0 {device} w={width:g}u l={length:g}u
VD d 0 {vd:g}
VG g 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {saved}
dc VG {start:g} {stop:g} {step:g}
wrdata {output} {saved}
.endc
.end
"""


class RunError(Exception):
    pass


def tag(device, length_um, temp_c=None):
    name = f"{device}_l{length_um:g}u"
    if temp_c is not None:
        name += f"_{'m' if temp_c < 0 else ''}{abs(temp_c):g}c"
    return name


def simulate(folder, name, device, length_um, temp_c, sweep, saved):
    polarity = 1.0 if device.endswith("nmos") else -1.0
    start, stop, step = (polarity * value for value in sweep)
    deck = DECK.format(
        title=f"{device} L={length_um:g}u at {temp_c:g} C",
        models=KIT / "models",
        temp=temp_c,
        device=device,
        width=WIDTH_UM,
        length=length_um,
        vd=polarity * VDS,
        saved=" ".join(saved),
        start=start,
        stop=stop,
        step=step,
        output=f"{name}.txt",
    )
    (folder / f"{name}.spice").write_text(deck)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)

    # one ngspice at a time, in the output folder beside the kit's .spiceinit
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.spice"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise RunError(f"{name}: ngspice failed ({detail}), see {name}.log")
    if not output.exists():
        raise RunError(f"{name}: ngspice wrote no {output.name}")
    try:
        return read_wrdata(output, saved)
    except MeasureError as error:
        raise RunError(str(error)) from None


def instance_vectors(device, quantities):
    return [f"@n.xm1.n{device}[{quantity}]" for quantity in quantities]


def gmid_table(folder, device, length_um):
    name = tag(device, length_um)
    saved = instance_vectors(device, OPERATING_POINT)
    data = simulate(folder, name, device, length_um, 27.0, TABLE_SWEEP, saved)
    ids, gm, vdss, vth, cgg, cgsol, cgdol, fug = (np.abs(data[vector]) for vector in saved)

    vgs = np.abs(data["v-sweep"])
    gate = cgg + cgsol + cgdol
    ft = gm / (2 * np.pi * gate)

    # check the gate capacitance against the model's own unity-gain frequency
    mismatch = np.max(np.abs(ft / fug - 1))
    if mismatch > 1e-3:
        raise RunError(f"{name}: gm/(2 pi Cgg) differs from the model's fug by {mismatch:.2%}")

    columns = {
        "vgs_v": vgs,
        "id_a": ids,
        "gm_s": gm,
        "gm_id_per_v": gm / ids,
        "density_a": ids / (WIDTH_UM / length_um),
        "vdsat_v": vdss,
        "two_id_gm_v": 2 * ids / gm,
        "vth_v": vth,
        "cgg_f": gate,
        "ft_hz": ft,
    }
    note = (
        f"# {device} W={WIDTH_UM:g}u L={length_um:g}u |VDS|={VDS:g} V 27 C mos_tt, "
        "magnitudes. vdsat_v is the model's vdss, cgg_f is cgg+cgsol+cgdol."
    )
    write_csv(folder / f"{name}.csv", columns, note)
    return columns


def write_csv(path, columns, note=None):
    table = np.column_stack(list(columns.values()))
    header = ",".join(columns)
    lines = [note] if note else []
    lines.append(header)
    lines += [",".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def falling_crossings(vgs, difference):
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return vgs[index] + fraction * (vgs[index + 1] - vgs[index])


def ztc_point(name, vgs, currents, cold, hot, table):
    # ID rises with temperature below V_ZTC and falls above it
    crossings = falling_crossings(vgs, currents[hot] - currents[cold])
    if crossings.size != 1:
        raise RunError(
            f"{name}: {crossings.size} crossings of ID at {cold:g} C and {hot:g} C, expected one"
        )
    voltage = float(crossings[0])
    at_crossing = [float(np.interp(voltage, vgs, currents[temp])) for temp in TEMPS_C]
    current = 0.5 * (at_crossing[TEMPS_C.index(cold)] + at_crossing[TEMPS_C.index(hot)])
    gm_id = float(np.interp(voltage, table["vgs_v"], table["gm_id_per_v"]))
    return voltage, current, box_tc_ppm(TEMPS_C, at_crossing), gm_id


def ztc_rows(folder, tables):
    device = "sg13_hv_nmos"
    rows = []
    for length_um in LENGTHS_UM:
        currents = {}
        vgs = None
        for temp_c in TEMPS_C:
            name = tag(device, length_um, temp_c)
            print(f"gmid: {name}", flush=True)
            data = simulate(folder, name, device, length_um, temp_c, ZTC_SWEEP, ["i(vd)"])
            if vgs is not None and not np.array_equal(vgs, data["v-sweep"]):
                raise RunError(f"{name}: VGS grid differs between temperatures")
            vgs = data["v-sweep"]
            currents[temp_c] = -data["i(vd)"]

        row = {"l_um": length_um}
        for label, cold in (("cold_hot", -20.0), ("room_hot", 27.0)):
            voltage, current, tc, gm_id = ztc_point(
                tag(device, length_um), vgs, currents, cold, 85.0, tables[length_um]
            )
            row[f"vztc_{label}_v"] = voltage
            row[f"id_{label}_ua"] = current * 1e6
            row[f"density_{label}_ua"] = current * 1e6 / (WIDTH_UM / length_um)
            row[f"gm_id_{label}_per_v"] = gm_id
            row[f"tc_{label}_ppm"] = tc
        rows.append(row)
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: gmid.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")

    try:
        # gm/ID tables at 27 C
        nmos_tables = {}
        for device in DEVICES:
            for length_um in LENGTHS_UM:
                print(f"gmid: {tag(device, length_um)} at 27 C", flush=True)
                table = gmid_table(folder, device, length_um)
                if device == "sg13_hv_nmos":
                    nmos_tables[length_um] = table

        # ZTC of the NMOS from the temperature sweep
        rows = ztc_rows(folder, nmos_tables)
    except (RunError, subprocess.TimeoutExpired) as error:
        print(f"gmid: FAILED {error}", file=sys.stderr)
        return 1

    columns = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    note = (
        "# sg13_hv_nmos W=10u |VDS|=1 V mos_tt. cold_hot: ID(-20 C) = ID(85 C), "
        "room_hot: ID(27 C) = ID(85 C). density = ID/(W/L), tc = box over -20/27/85 C, "
        "gm_id at 27 C"
    )
    write_csv(folder / "ztc.csv", columns, note)

    expected = [folder / f"{tag(device, length_um)}.csv" for device in DEVICES for length_um in LENGTHS_UM]
    missing = [path.name for path in expected + [folder / "ztc.csv"] if not path.exists()]
    if missing:
        print(f"gmid: FAILED missing outputs {', '.join(missing)}", file=sys.stderr)
        return 1

    print("gmid: ZTC of sg13_hv_nmos, W=10u, |VDS|=1 V")
    print(f"{'L um':>6} {'VZTC -20/85':>12} {'density uA':>11} {'TC ppm/C':>9}"
          f" {'VZTC 27/85':>11} {'density uA':>11} {'TC ppm/C':>9}")
    for row in rows:
        print(f"{row['l_um']:6.2f} {row['vztc_cold_hot_v']:12.4f} {row['density_cold_hot_ua']:11.3f}"
              f" {row['tc_cold_hot_ppm']:9.1f} {row['vztc_room_hot_v']:11.4f}"
              f" {row['density_room_hot_ua']:11.3f} {row['tc_room_hot_ppm']:9.1f}")
    print(f"gmid: done, tables in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
