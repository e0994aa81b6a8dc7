# DC runs of the analog top

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_wrdata  # noqa: E402

TOP_CELL = "mektrimbias"
CORE_PATH = ("xdut", "xcore")
CORE_NODE = "top"
MIN_CURRENT_A = 5e-6
TRIM_BITS = 6

# start-up transient that seeds each operating point
RAMP_S = 10e-6
SETTLE_S = 100e-6
SETTLE_STEP_S = 0.1e-6

# A sweep resolves its small changes only with a tighter tolerance. The
# operating points keep the looser one, at which SG13G2 converges reliably.
# At 1e-6 the line current stepped by 0.8 nA between neighbouring points,
# seen while the nodes of the disabled comparator still floated.
OP_RELTOL = 1e-4
SWEEP_RELTOL = 1e-5

# each half of a sweep must start on the held operating point
START_MATCH = 1e-3

# a logic output counts only outside the middle of the vddd range
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8

KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# Warnings of a failed gmin or source step are left out, because ngspice
# goes on to its next method. Only the end of the whole search counts.
FAILURE_PATTERNS = re.compile(
    r"error|aborted|solution failed|non-existent|not available|timestep too small",
    re.IGNORECASE,
)


class BenchError(Exception):
    pass


def sar_search(pad_high, bits=TRIM_BITS):
    """Binary search from the top bit, as sar_cal does it.

    Each bit is set on top of the code so far and cleared again when
    pad_high(code) says the pad sits above vref, so the result is the
    largest code whose pad is at or below vref.
    """
    code = 1 << (bits - 1)
    for bit in reversed(range(bits)):
        code |= 1 << bit
        if pad_high(code):
            code &= ~(1 << bit)
    return code


def environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VDDD")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, run this bench through signoff")
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp", "vddd"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {settings[name]!r}") from None
    for name in ("header", "netlist", "dir"):
        settings[name] = Path(settings[name]).resolve()
        if not settings[name].exists():
            raise BenchError(f"SIGNOFF_{name.upper()} names {settings[name]}, which does not exist")
    return settings


def logical_lines(text):
    # join continuation lines, drop comments
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text, source):
    """Subcircuit definitions of a netlist, by lower-case name.

    Each holds its port list, its instance lines (name, nodes, cell) and its
    text, kept as written.
    """
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"{source}: .subckt {words[1]} inside .subckt {current['name']}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = {"name": words[1], "ports": ports, "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(f"{source}: .ends outside a subcircuit")
            cells[current["name"]] = current
            current = None
        elif current is not None and words[0].startswith("x"):
            fields = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                fields.append(word)
            if not fields:
                raise BenchError(f"{source}: instance {words[0]} names no cell")
            current["instances"].append({"name": words[0], "nodes": fields[:-1], "cell": fields[-1]})
    if current is not None:
        raise BenchError(f"{source}: .subckt {current['name']} has no .ends")

    # keep each definition's own text for the run's netlist
    pattern = re.compile(r"^[ \t]*\.subckt\s+(\S+).*?^[ \t]*\.ends\b[^\n]*", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for match in pattern.finditer(text):
        cells[match.group(1).lower()]["text"] = match.group(0)
    return cells


def project_netlist(signoff_cells):
    """Text of the project's cells that the top needs and signoff does not give."""
    project = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for name, cell in subcircuits(path.read_text(), path.relative_to(ROOT)).items():
            if name in project:
                raise BenchError(f"{path.relative_to(ROOT)}: {name} is also defined in {project[name]['file']}")
            cell["file"] = path.relative_to(ROOT)
            project[name] = cell
    if TOP_CELL not in project and TOP_CELL not in signoff_cells:
        raise BenchError(f"no .subckt {TOP_CELL} in spice/*.spice")

    # walk down from the top, leaving out what signoff supplies and the kit's devices
    needed = []
    pending = [TOP_CELL]
    while pending:
        name = pending.pop()
        if name in signoff_cells or name in needed or name not in project:
            continue
        needed.append(name)
        pending += [instance["cell"] for instance in project[name]["instances"]]
    every = {**project, **signoff_cells}
    blocks = [f"* {name} from {project[name]['file']}\n{project[name]['text']}" for name in reversed(needed)]
    return "\n\n".join(blocks) + "\n", every


def flat_node(cells, path, node):
    """Flat ngspice name of node inside the instance path below the bench.

    A port of a subcircuit takes the name of the net it is wired to one
    level up, so v(xdut.xcore.top) is v(xdut.top) when top is a port of
    the core.
    """
    # find the instance at each level of the path
    cell = TOP_CELL
    chain = []
    for instance_name in path[1:]:
        instances = {instance["name"]: instance for instance in cells[cell]["instances"]}
        if instance_name not in instances:
            raise BenchError(f"{cell} has no instance {instance_name}")
        chain.append(instances[instance_name])
        cell = instances[instance_name]["cell"]
        if cell not in cells:
            raise BenchError(f"cell {cell} of {instance_name} is not defined")

    # climb while the node is a port
    name = node.lower()
    for depth in range(len(chain), 0, -1):
        instance = chain[depth - 1]
        ports = cells[instance["cell"]]["ports"]
        if name not in ports:
            return ".".join(path[: depth + 1] + (name,))
        if len(instance["nodes"]) != len(ports):
            raise BenchError(
                f"{instance['name']} wires {len(instance['nodes'])} nodes to {len(ports)} ports of {instance['cell']}"
            )
        name = instance["nodes"][ports.index(name)]
    if name in cells[TOP_CELL]["ports"]:
        raise BenchError(f"{node} of {'.'.join(path)} is the top port {name}, not an inner node")
    return f"{path[0]}.{name}"


class TopBench:
    """The analog top with its bench loads, run as DC operating points and sweeps.

    The core has a zero-current solution, and a nodeset on V_TOP alone does
    not bring the operating point of the whole top to the wanted branch once
    the comparator is in it. So each operating point starts from the last
    state of a start-up transient at the same code, a 10 us ramp of vdda and
    100 us in all. Every node takes a nodeset from there, which puts V_TOP
    near its wanted 1.4 V. A sweep starts from the operating point before it.
    """

    def __init__(self, bench, settings, code_source=False):
        self.bench = bench
        self.settings = settings
        self.code_source = code_source
        self.folder = settings["dir"]
        self.runs = 0
        self.seed = None

        signoff_text = settings["netlist"].read_text()
        signoff_cells = subcircuits(signoff_text, settings["netlist"].name)
        cells_text, every = project_netlist(signoff_cells)
        self.cells_file = self.folder / f"{bench}_cells.spice"
        self.cells_file.write_text(f"* cells of the analog top not in the signoff netlist\n\n{cells_text}")
        self.top_node = flat_node(every, CORE_PATH, CORE_NODE)
        self.switch_nodes = [flat_node(every, CORE_PATH, f"short{bit}") for bit in range(TRIM_BITS)]
        shutil.copy(KIT_SPICEINIT, self.folder / ".spiceinit")

    def deck(self, title, code, calibrating, control, reltol=OP_RELTOL, ramp=False):
        vddd = self.settings["vddd"]
        if self.code_source:
            trim_sources = self.code_bits(code)
        else:
            levels = [(code >> bit) & 1 for bit in reversed(range(TRIM_BITS))]
            trim_sources = "\n".join(
                f"VTRIM{bit} trim{bit}_source 0 {vddd * level:g}\nRTRIM{bit} trim{bit}_source trim{bit} 2k"
                for bit, level in zip(reversed(range(TRIM_BITS)), levels)
            )
        enable = vddd if calibrating else 0.0
        half_step = 0.0 if calibrating else vddd
        if ramp:
            start = "* start from zero with vdda, as at power-up"
            supply = f"VDDA vdda 0 pwl(0 0 {RAMP_S:g} {{vdd}})"
        else:
            start = f"* start from the state of the run before\n.include {self.seed}"
            supply = "VDDA vdda 0 {vdd}"
        return f"""* mektrimbias {title}

.include {self.settings['header']}
.include {self.settings['netlist']}
.include {self.cells_file}
.option method=gear reltol={reltol:g}

{start}

* supplies
{supply}
VDDD vddd 0 {{vddd}}

* sar_cal outputs held at vddd levels, through its output resistance
{trim_sources}
VHALF half_step_source 0 {half_step:g}
RHALF half_step_source half_step 2k
VPADEN pad_en_source 0 {enable:g}
RPADEN pad_en_source pad_en 2k
VCMPEN cmp_en_source 0 {enable:g}
RCMPEN cmp_en_source cmp_en 2k

* pad, precision resistor and pad capacitance off chip
RPAD pad 0 100k
CPAD pad 0 5p

* reference through its source resistance
VREF vref_source 0 1.0
RREF vref_source vref 1k

* column bias diode and line, current read by VIOUT
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
XCLOAD iout_load 0 cparasitic c=2p

XDUT vdda vddd 0 iout pad vref trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en cmp_hi core_ok {TOP_CELL}

.control
set num_threads=1
{control}
.endc

.end
"""

    def code_bits(self, code):
        """Trim levels decoded from the voltage of VCODE, so a DC sweep of VCODE steps the code.

        The small offset keeps each bit's floor() clear of its edge where the
        sweep's own rounding leaves a code a hair below its integer.
        """
        vddd = self.settings["vddd"]
        lines = [f"VCODE code_value 0 {code:g}"]
        for bit in reversed(range(TRIM_BITS)):
            weight = 1 << bit
            level = f"(floor(v(code_value)/{weight}+1e-6)-2*floor(v(code_value)/{2 * weight}+1e-6))"
            lines += [f"BTRIM{bit} trim{bit}_source 0 v={vddd:g}*{level}", f"RTRIM{bit} trim{bit}_source trim{bit} 2k"]
        return "\n".join(lines)

    def simulate(self, name, deck):
        self.runs += 1
        deck_file = self.folder / f"{name}.spice"
        log_file = self.folder / f"{name}.log"
        deck_file.write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        result = subprocess.run(
            ["ngspice", "-b", deck_file.name], cwd=self.folder, env=environment, capture_output=True, text=True
        )
        log = result.stdout + result.stderr
        log_file.write_text(log)
        failures = [line.strip() for line in log.splitlines() if FAILURE_PATTERNS.search(line)]
        if result.returncode != 0 or failures:
            detail = failures[0] if failures else f"exit status {result.returncode}"
            raise BenchError(f"{name}: ngspice failed ({detail}), see {log_file}")
        if "transient op" in log.lower():
            print(f"{self.bench}: note, {name} found its operating point by the transient fallback", flush=True)
        return log

    def take_seed(self, name):
        # turn the .ic lines of wrnodev into a nodeset, leaving out the nodes that bench sources drive
        source = self.folder / f"{name}.ic"
        if not source.exists():
            raise BenchError(f"{name}: ngspice wrote no {source.name}")
        driven = {"vdda", "vddd", "half_step", "pad_en", "cmp_en", "vref_source", "code_value"}
        driven |= {f"trim{bit}" for bit in range(TRIM_BITS)}
        lines = [f"* nodeset from {name}"]
        for line in source.read_text().splitlines():
            match = re.match(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match and match.group(1).lower() not in driven:
                lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
        if len(lines) < 10:
            raise BenchError(f"{name}: {source.name} holds only {len(lines) - 1} node voltages")
        seed = self.folder / f"{name}_nodeset.spice"
        seed.write_text("\n".join(lines) + "\n")
        self.seed = seed

    def run_and_read(self, name, deck, last_point):
        quantities = {
            "iout": "i(viout)",
            "pad": "v(pad)",
            "cmp_hi": "v(cmp_hi)",
            "core_ok": "v(core_ok)",
            "top": f"v({self.top_node})",
        }
        index = "[length(time)-1]" if last_point else ""
        control = [f"wrnodev {name}.ic"]
        for key, vector in quantities.items():
            control += [f"let result_{key} = {vector}{index}", f'echo "result {key} $&result_{key}"']
        (self.folder / f"{name}.ic").unlink(missing_ok=True)
        log = self.simulate(name, deck("\n".join(control)))

        values = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == "result" and words[1] in quantities:
                try:
                    values[words[1]] = float(words[2])
                except ValueError:
                    raise BenchError(f"{name}: {words[1]} reads {words[2]!r}") from None
        missing = [key for key in quantities if key not in values]
        if missing:
            raise BenchError(f"{name}: no value for {', '.join(missing)} in the log")
        self.check_current(name, values["iout"])
        self.take_seed(name)
        return values

    def operating_point(self, name, code, calibrating, temp=None):
        """DC operating point at a code, from the state of a start-up transient."""
        temperature = [] if temp is None else [f"option temp={temp:g}"]

        # settle from power-up at this code
        settle = temperature + [f"tran {SETTLE_STEP_S:g} {SETTLE_S:g}"]
        self.run_and_read(
            f"{name}_start",
            lambda readout: self.deck(
                f"{self.bench} start-up for {name}", code, calibrating, "\n".join(settle + [readout]), ramp=True
            ),
            last_point=True,
        )

        # solve the operating point from there
        solve = temperature + ["op"]
        return self.run_and_read(
            name,
            lambda readout: self.deck(
                f"{self.bench} operating point {name}", code, calibrating, "\n".join(solve + [readout])
            ),
            last_point=False,
        )

    def check_current(self, name, current):
        current = np.min(current)
        if current < MIN_CURRENT_A:
            raise BenchError(
                f"{name}: delivered current {current * 1e6:.3g} uA is below {MIN_CURRENT_A * 1e6:g} uA, "
                "so the core is not on its wanted branch"
            )

    def logic_level(self, name, signal, volts):
        vddd = self.settings["vddd"]
        if LOGIC_LOW * vddd < volts < LOGIC_HIGH * vddd:
            raise BenchError(f"{name}: {signal} at {volts:.3g} V is no logic level on a {vddd:g} V vddd")
        return volts > 0.5 * vddd

    def calibrate(self, temp=None):
        """Trim code from the SAR rule over operating points, comparator offset included."""
        place = "the corner temperature" if temp is None else f"{temp:g} C"
        print(f"{self.bench}: calibrating at {place} and {self.settings['vdd']:g} V", flush=True)

        def pad_high(code):
            name = f"{self.bench}_cal_{code:06b}"
            values = self.operating_point(name, code, calibrating=True, temp=temp)
            if not self.logic_level(name, "core_ok", values["core_ok"]):
                raise BenchError(f"{name}: core_ok is low, so sar_cal would not calibrate")
            high = self.logic_level(name, "cmp_hi", values["cmp_hi"])
            print(
                f"{self.bench}: trial {code:06b}, pad {values['pad']:.4f} V, "
                f"iout {values['iout'] * 1e6:.4f} uA, cmp_hi {'high' if high else 'low'}",
                flush=True,
            )
            return high

        code = sar_search(pad_high)
        print(f"{self.bench}: code {code:06b} ({code})", flush=True)
        return code

    def check_switches(self, name, codes, supply, data):
        """Fail unless every trim switch gate follows its bit at every point of a sweep.

        A DC sweep carries each shifter's latch over from the point before, so
        a latch that failed to flip would leave a wrong code without an error.
        """
        for bit, node in enumerate(self.switch_nodes):
            gate = data[f"v({node})"]
            for code, vdd, volts in zip(codes, supply, gate):
                inserted = (int(round(code)) >> bit) & 1
                if (inserted and volts > LOGIC_LOW * vdd) or (not inserted and volts < LOGIC_HIGH * vdd):
                    raise BenchError(
                        f"{name}: the switch of bit {bit} sits at {volts:.3g} V at code {int(round(code))}, "
                        f"so its shifter did not follow the code"
                    )

    def held_sweep(self, name, variable, center, start, stop, step, code, temp=None, whole=True):
        """Delivered current with the code held and the comparator off, swept from center out to both ends.

        variable is a source name or temp. The held operating point at center
        is solved first, and each half of the sweep continues from it. With
        whole False the current may fall below MIN_CURRENT_A, for a sweep that
        runs past the core's collapse, and the caller checks the part it uses.
        """
        values = self.operating_point(f"{name}_held", code, calibrating=False, temp=temp)
        print(f"{self.bench}: held code {code:06b} gives {values['iout'] * 1e6:.4f} uA", flush=True)

        halves = [(f"{name}_down", start, -step), (f"{name}_up", stop, step)]
        halves = [half for half in halves if abs(half[1] - center) > step / 2]
        if not halves:
            raise BenchError(f"{name}: the sweep from {start:g} to {stop:g} has no width")

        # run each half on its own, so both start from the held operating point
        for output, end, signed_step in halves:
            (self.folder / f"{output}.txt").unlink(missing_ok=True)
            # hold the temperature of the operating point, unless it is swept
            control = [] if temp is None or variable == "temp" else [f"option temp={temp:g}"]
            vectors = ["i(viout)", f"v({self.top_node})"] + [f"v({node})" for node in self.switch_nodes]
            control += [
                "set wr_vecnames",
                "set wr_singlescale",
                f"save {' '.join(vectors)}",
                f"dc {variable} {center:g} {end:g} {signed_step:g}",
                f"wrdata {output}.txt {' '.join(vectors)}",
            ]
            title = f"{self.bench} sweep to {end:g}, code {code:06b} held"
            self.simulate(output, self.deck(title, code, False, "\n".join(control), SWEEP_RELTOL))

        # join the halves at their shared center point
        axis, current = [], []
        for index, (output, end, _) in enumerate(halves):
            try:
                data = read_wrdata(self.folder / f"{output}.txt")
            except MeasureError as error:
                raise BenchError(f"{name}: {error}") from None
            scale = list(data.values())[0]
            if abs(scale[0] - center) > step / 2 or abs(scale[-1] - end) > step / 2:
                raise BenchError(
                    f"{output}: the sweep runs {scale[0]:g} to {scale[-1]:g}, expected {center:g} to {end:g}"
                )
            start_error = data["i(viout)"][0] / values["iout"] - 1
            if abs(start_error) > START_MATCH:
                raise BenchError(
                    f"{output}: the sweep starts {start_error:+.2%} off the held operating point, "
                    "so it left the held state"
                )
            codes = scale if variable == "VCODE" else np.full(scale.shape, code)
            supply = scale if variable == "VDDA" else np.full(scale.shape, self.settings["vdd"])
            self.check_switches(output, codes, supply, data)
            first = 1 if index else 0
            axis.append(scale[first:])
            current.append(data["i(viout)"][first:])
        axis, current = np.concatenate(axis), np.concatenate(current)
        order = np.argsort(axis)
        axis, current = axis[order], current[order]
        if whole:
            self.check_current(name, current)
        return axis, current
