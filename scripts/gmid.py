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
LENGTHS_UM = (0.45, 1.0, 2.0, 4.0, 5.0)
WIDTH_UM = 10.0
DRAIN_VOLTS = (1.0, 1.5)
TEMPS_C = (-20.0, 0.0, 27.0, 55.0, 85.0)

# gm/ID values of the printed lookup
GM_ID_POINTS = (4.0, 6.0, 8.0, 10.0, 12.0, 15.0, 18.0)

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


def tag(device, length_um, vds, temp_c=None):
    name = f"{device}_l{length_um:g}u_vds{vds:g}"
    if temp_c is not None:
        name += f"_{'m' if temp_c < 0 else ''}{abs(temp_c):g}c"
    return name


def simulate(folder, name, device, length_um, vds, temp_c, sweep, saved):
    polarity = 1.0 if device.endswith("nmos") else -1.0
    start, stop, step = (polarity * value for value in sweep)
    deck = DECK.format(
        title=f"{device} L={length_um:g}u |VDS|={vds:g} V at {temp_c:g} C",
        models=KIT / "models",
        temp=temp_c,
        device=device,
        width=WIDTH_UM,
        length=length_um,
        vd=polarity * vds,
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
        cwd=folder, env=environment, capture_output=True, text=True,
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


def gmid_table(folder, device, length_um, vds):
    name = tag(device, length_um, vds)
    saved = instance_vectors(device, OPERATING_POINT)
    data = simulate(folder, name, device, length_um, vds, 27.0, TABLE_SWEEP, saved)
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
        f"# {device} W={WIDTH_UM:g}u L={length_um:g}u |VDS|={vds:g} V 27 C mos_tt, "
        "magnitudes. density_a is ID/(W/L), vdsat_v is the model's vdss, cgg_f is cgg+cgsol+cgdol."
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


def ztc_rows(folder, tables, vds):
    device = "sg13_hv_nmos"
    rows = []
    for length_um in LENGTHS_UM:
        currents = {}
        vgs = None
        for temp_c in TEMPS_C:
            name = tag(device, length_um, vds, temp_c)
            print(f"gmid: {name}", flush=True)
            data = simulate(folder, name, device, length_um, vds, temp_c, ZTC_SWEEP, ["i(vd)"])
            if vgs is not None and not np.array_equal(vgs, data["v-sweep"]):
                raise RunError(f"{name}: VGS grid differs between temperatures")
            vgs = data["v-sweep"]
            currents[temp_c] = -data["i(vd)"]

        row = {"l_um": length_um, "vds_v": vds}
        for label, cold in (("cold_hot", -20.0), ("room_hot", 27.0)):
            voltage, current, tc, gm_id = ztc_point(
                tag(device, length_um, vds), vgs, currents, cold, 85.0, tables[length_um]
            )
            row[f"vztc_{label}_v"] = voltage
            row[f"id_{label}_ua"] = current * 1e6
            row[f"density_{label}_ua"] = current * 1e6 / (WIDTH_UM / length_um)
            row[f"gm_id_{label}_per_v"] = gm_id
            row[f"tc_{label}_ppm"] = tc
        rows.append(row)
    return rows


def lookup(name, table):
    # interpolate against gm/ID above the weak-inversion plateau, where it falls monotonically
    peak = int(np.argmax(table["gm_id_per_v"]))
    gm_id = table["gm_id_per_v"][peak:][::-1]
    if np.any(np.diff(gm_id) <= 0):
        raise RunError(f"{name}: gm/ID does not fall monotonically above its peak")
    rows = []
    for point in GM_ID_POINTS:
        if not gm_id[0] <= point <= gm_id[-1]:
            raise RunError(
                f"{name}: gm/ID {point:g} /V lies outside the table {gm_id[0]:.3g} to {gm_id[-1]:.3g}"
            )
        row = {"gm_id": point}
        for key in ("vgs_v", "density_a", "vdsat_v", "ft_hz"):
            row[key] = float(np.interp(point, gm_id, table[key][peak:][::-1]))
        rows.append(row)
    return rows


def summary_lines(tables, ztc):
    lines = []
    for (device, length_um, vds), table in tables.items():
        lines.append(f"{device} L={length_um:g}u |VDS|={vds:g} V, 27 C, mos_tt")
        lines.append(f"{'gm/ID 1/V':>10} {'|VGS| V':>8} {'ID/(W/L) uA':>12} {'VDSAT V':>8} {'fT GHz':>8}")
        for row in lookup(tag(device, length_um, vds), table):
            lines.append(
                f"{row['gm_id']:10.1f} {row['vgs_v']:8.3f} {row['density_a'] * 1e6:12.4g}"
                f" {row['vdsat_v']:8.3f} {row['ft_hz'] * 1e-9:8.3f}"
            )
        lines.append("")

    lines.append(f"ZTC of sg13_hv_nmos, W={WIDTH_UM:g}u, mos_tt, from {TEMPS_C[0]:g} to {TEMPS_C[-1]:g} C")
    lines.append(
        f"{'L um':>6} {'VDS V':>6} {'VZTC V':>8} {'ID/(W/L) uA':>12} {'gm/ID':>6} {'TC ppm/C':>9}"
        f" {'VZTC 27/85':>11} {'ID/(W/L) uA':>12} {'TC ppm/C':>9}"
    )
    for row in ztc:
        lines.append(
            f"{row['l_um']:6.2f} {row['vds_v']:6.2f} {row['vztc_cold_hot_v']:8.4f}"
            f" {row['density_cold_hot_ua']:12.3f} {row['gm_id_cold_hot_per_v']:6.2f}"
            f" {row['tc_cold_hot_ppm']:9.1f} {row['vztc_room_hot_v']:11.4f}"
            f" {row['density_room_hot_ua']:12.3f} {row['tc_room_hot_ppm']:9.1f}"
        )
    lines.append(
        "VZTC is where ID at -20 C equals ID at 85 C, VZTC 27/85 where ID at 27 C equals ID at 85 C. "
        "TC is the box method at that VGS over every simulated temperature."
    )
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: gmid.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")

    # clear the outputs of an earlier run, so no stale table survives
    stale = [*folder.glob("sg13_hv_*"), folder / "ztc.csv", folder / "summary.txt"]
    for path in stale:
        path.unlink(missing_ok=True)

    try:
        # gm/ID tables at 27 C
        tables = {}
        for vds in DRAIN_VOLTS:
            for device in DEVICES:
                for length_um in LENGTHS_UM:
                    print(f"gmid: {tag(device, length_um, vds)} at 27 C", flush=True)
                    tables[device, length_um, vds] = gmid_table(folder, device, length_um, vds)

        # ZTC of the NMOS from the temperature sweep
        ztc = []
        for vds in DRAIN_VOLTS:
            nmos_tables = {length_um: tables["sg13_hv_nmos", length_um, vds] for length_um in LENGTHS_UM}
            ztc += ztc_rows(folder, nmos_tables, vds)
        lines = summary_lines(tables, ztc)
    except RunError as error:
        print(f"gmid: FAILED {error}", file=sys.stderr)
        return 1

    columns = {key: np.array([row[key] for row in ztc]) for key in ztc[0]}
    note = (
        f"# sg13_hv_nmos W={WIDTH_UM:g}u mos_tt. cold_hot: ID(-20 C) = ID(85 C), "
        "room_hot: ID(27 C) = ID(85 C). density = ID/(W/L), "
        f"tc = box over {' '.join(f'{temp:g}' for temp in TEMPS_C)} C, gm_id at 27 C"
    )
    write_csv(folder / "ztc.csv", columns, note)
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")

    expected = [folder / f"{tag(*key)}.csv" for key in tables]
    missing = [path.name for path in expected + [folder / "ztc.csv"] if not path.exists()]
    if missing:
        print(f"gmid: FAILED missing outputs {', '.join(missing)}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"gmid: done, tables in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
