# mektrimbias

mektrimbias is the 10 uA master bias current for the pixel columns of an
imaging sensor, on IHP SG13G2 with sg13_hv MOS and rppd resistors. It runs
from a 2.7 to 3.6 V analog supply over -20 to 85 C. A self-biased
zero-temperature-coefficient (ZTC) MOS core sets the current, and a 6-bit
SAR calibrates it once at power-up against an off-chip 100 kOhm resistor.

Two NMOS devices (MN_LO and MN_HI) take their gates from taps of an rppd
divider, one on each side of the ZTC gate voltage, so their opposite drifts
cancel in the summed current. A cascoded PMOS mirror feeds the divider with
a copy of that current, which closes the self-bias loop. MN_FB, in parallel
with the string and gated from a lower tap, takes a growing share of the
feed, which makes the wanted crossing stable. At power-up a copy of the
current flows into the pad resistor, a comparator compares the pad with
the 1.0 V reference, and sar_cal inserts rppd trim segments until the pad
sits at the reference. The comparator then powers down and the code holds.

```
            vdda
             |
   +---------+-----------------------------------------+
   |  PMOS cascode mirror (pg, pcas)                    |
   |   |        |         |         |          |       |
   | master   feed      iout      pad copy   cmp bias   |
   |   |        |         |       (pad_en)   (cmp_en)   |
   | MN_CAS   V_TOP ------+---------|------------|----- startup (kick, core_ok)
   |   |        |                   |            |       |
   | MN_LO   divider: HI, LO taps   pad ----> comparator -> level_down -> cmp_hi
   | MN_HI   trim chain 6 bits + half step  ^   vref            |
   |          FB tap -> MN_FB               |                   v
   +----------------------------------------|----------- sar_cal (Icarus, vddd)
                                            |                   |
                                 level_up x9 <-- trim[5:0], half_step, pad_en, cmp_en
```

## Getting started

You need the IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT` (the Makefile and CI
take /opt/pdk when it is not set) and these tools, at the versions with
which the project is signed off:

| Tool | Version |
|---|---|
| ngspice, with its Icarus bridge (ivlng) | 45 |
| Icarus Verilog | 13.0 |
| OpenVAF-reloaded (`openvaf`) | as installed, it prints no version |
| Yosys | 0.69 |
| OpenROAD, with the flow scripts under `$FLOW_HOME` | 26Q2 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout and its Python module | 0.30.8 |
| Python, with NumPy | 3.11.7 |
| signoff | 1.6c |

KLayout's Python module is taken from `$PYTHON_EXE`, which defaults to
/opt/eda/bin/python3. `make` installs gdstk 1.0.3 into a venv under build/
that sees that Python's packages, and `make plots` adds matplotlib 3.9.2.
The limits of the specification are locked in ../shared/lock/signoff, beside
the project's root, and `signoff lock` compares the copies in signoff/ with
them. `make help` lists every target.

Run the whole circuit at the typical corner as your first command after
`make help` (1.5 minutes on a fresh clone with an empty HOME at commit
683c1da). It builds the logic and the model and draws
and extracts the core first. The run powers
up, calibrates and prints the delivered current, the code and the rows
that the main bench holds, each marked met, open (listed in
signoff/pending) or out of reach (with its recorded attempts). It exits 0
whenever the row function_typical holds:

    make tt

At commit 683c1da it ends like this:

    delivered current at tt: 9.98 uA (code 29)
      calibration_cycles       met: 7 cycles (at most 8) at tt
      ...
      trim_knock               met: 4.95978 % (at most 5) at tt
      pad_settling             met: 0.00866604 mV (at most 0.5) at tt
      alarm_quiet_main         met: 0 flag (at most 0) at tt
    tt: function_typical holds. This is a look at one corner, not a sign-off.

Run the unit tests of the measurement package, the bench scripts and the
compiled model (340 tests, under a minute):

    make test

Sign off every configuration as CI does (the CI run of commit 8a66d3d on a
clean clone took 19 minutes of wall time and 125 CPU minutes on 8 cores):

    signoff run signoff/ztc_core.toml
    signoff run signoff/mektrimbias.toml

Only a run whose last line reads SIGNOFF PASS is signed off. Today
ztc_core ends SIGNOFF PASS, and mektrimbias ends SIGNOFF OPEN: two rows of
the project's own (trim_knock_samples and loop_damping) are out of reach
after their recorded attempts, the row step_held_peak is open, and all
three stand in signoff/pending with every other check passing. The
pending list also names what is not built yet: the four leaf blocks that
are still schematics (start-up, comparator and both level shifters) and
their locked rows, and one open item of the corner crossings. `.ci/run` installs what it needs, builds everything from
source, runs the tests and then `signoff run` on every configuration in
signoff/, and prints signoff/pending.

## Results

ztc_core is drawn (below), and every figure in the table comes from a run
with ztc_core extracted from that layout and the other blocks as
schematics. The extraction is Magic's, with the 1,152 couplings below
0.1 fF moved to ground at both ends (31 fF of the 800 fF between nets, in
1.63 pF of wiring capacitance, `make extraction`), because the full set
made each ngspice run ten times slower. The figures are those of the CI
run of commit 8a66d3d on a clean clone, 2026-12-26: spec/values.csv of its
`signoff run signoff/mektrimbias.toml`, and for the core's own rows (core
alone, Magic's netlist as it is) that of its `signoff run
signoff/ztc_core.toml`.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Delivered current, whole circuit from power-up | 9.7 to 10.3 uA | 9.98 | 9.99 | 9.98 | main |
| Calibrated current, 10 mismatch samples a corner | 9.7 to 10.3 uA | 9.93 to 10.05 | 9.90 to 10.06 | 9.94 to 10.07 | calibrate |
| Drift, calibrated at 27 C, -20 to 85 C, box method | 350 ppm/C | 45.8 | 62.6 | 98.2 | drift |
| Line sensitivity, 2.7 to 3.6 V | 1 %/V | 0.185 | 0.134 | 0.090 | line |
| Start-up settling, 10 mismatch samples | 50 us | | 12.0 to 12.1 | | startup |
| Calibration cycles | 8 | 7 | 7 | 7 | main |
| Supply current after calibration | 60 uA | 32.9 | | | main |
| Largest trim step | 1 % | 0.848 | 0.860 | 0.821 | trim |
| Smallest trim step | above 0 % | 0.582 | 0.551 | 0.504 | trim |
| Largest loop gain at the wanted point | 0 dB | -3.42 | -3.90 | -3.11 | loop |
| Phase margin (no unity crossing) | 45 deg | 180 | 180 | 180 | loop |
| Largest loop gain of the core alone, Magic's full extraction | 0 dB | -3.42 | -3.90 | -3.10 | core_loop |
| FB tap's share of V_TOP at 3 MHz against DC, core alone | at least 0.8 | 0.896 | 0.929 | 0.862 | core_loop |
| 1 - T at DC, 10 mismatch samples a corner | 0.2 | 0.334 to 0.353 | 0.365 to 0.382 | 0.311 to 0.337 | loop |
| Smallest distance of the return ratio from +1 (out of reach) | 0.5 | 0.342 | 0.372 | 0.321 | loop |
| Start-up threshold against the lower and wanted crossings | 50 mV each | 313, 315 mV | 439, 154 mV | 132, 551 mV | loop |
| Dip of V_TOP below its settled levels at a trim edge | 5 % | 4.96 | 1.62 | 4.79 | main |
| The same, 10 mismatch samples a corner (out of reach) | 5 % | 2.60 to 5.84 | 1.54 to 2.83 | 2.67 to 6.75 | calibrate |
| Pad change in the last 0.5 us before a decision | 0.5 mV | 0.009 | 0.208 | 0.029 | main |
| cal_err after a good calibration, main and 10 calibrate samples | 0 | 0 | 0 | 0 | main, calibrate |
| vdda dip to 2.0 V after done: code change, done, recovery from 2.7 V | 0, 1, 50 us | 0, 1, 0 us | 0, 1, 0 us | | mode_dip_after_done |
| vdda dip during the search: cal_err, done, decisions on the ramp | 1, 0, 0 | 1, 0, 0 | | | mode_dip_search |
| vdda dip before the first decision: cal_err, done, decisions on the ramp | 1, 0, 0 | 1, 0, 0 | | | mode_dip_release |
| vdda step of 0.6 V in 2 us during the search (down at tt, up at slow_cold): error of iout left without cal_err | 3 % (goal 1 %) | 0 (abandoned: cal_err 1, done 0) | 0 (abandoned) | | mode_step_search |
| vdda slew from 2.7 to 3.6 V over 27 us across the decisions: the same | 3 % (goal 1 %) | 0 (abandoned) | 0 (abandoned) | | mode_slew_search |
| vdda fall of 100 mV in 100 ns after done: largest move of iout (open) | 1 % | 2.40 | | | mode_step_held |
| Pad open (1 GOhm): cal_err, done | 1, 1 | 1, 1 (code 0) | | | mode_pad_open |
| Pad shorted (10 Ohm): cal_err, done | 1, 1 | 1, 1 (code 63) | | | mode_pad_short |
| vdda sense margin below 2.7 V, codes 0 and 63 | 100 mV | 269 | 151 | 404 | sense |
| core_ok high before start-up on a 10 ms ramp | 0 us | 0 | | | mode_slow_start |
| 100 us ramp, rst_n 10 us after the ramp: current, cycles | 9.7 to 10.3 uA, 8 | 9.98, 7 | 9.99, 8 | | mode_fast_ramp |
| Logic bench failures and unknown outputs after reset | 0 | 0, 0 | | | logic |
| Own rule script: LU.b and wide-metal spacing violations | 0 | 0, 0 | | | rules |
| Drawn core area | 0.04 mm2 | 28,747 um2 | | | ztc_core |
| Model against transistors, -20 to 85 C at the calibrated code | 1 % | 0.115 | 0.094 | 0.157 | model |
| Model against transistors, 2.7 to 3.6 V at the calibrated code and 27 C | 1 % | 0.052 | 0.086 | 0.078 | model |
| Worst setup and hold slack of sar_cal, slow and fast stdcell corners, 5% derate | 0 ns | 998, 0.140 | | | flow |
| Routing violations of sar_cal | 0 | 0 | | | flow |

The setup slack of sar_cal is what the port budgets leave (80% of the
5 us period goes to the shifters, the pad and the comparator), and the
register-to-register paths have about 5 us. The hold slack is that of the
fast corner, on the first stage of the core_ok sample register. The model
row compares the Verilog-A model, fitted at each corner by the model bench,
with the extracted core (doc/datasheet.rst gives its parameters).

Rows marked out of reach miss their limit and stand in signoff/pending,
each with its recorded attempts (doc/attempts/, and the design failures
in doc/failures.rst). The stretch row (drift of 120 ppm/C or less at
typical) is met at 45.8 ppm/C. The comparator's offset is included in the
calibrated current. Two more mismatch draws of the calibrate bench
(`signoff sim signoff/mektrimbias.toml calibrate --seed 2`, and `--seed 3`,
at commit 8a66d3d) ran without a simulator stop and gave 9.94 to 10.10 uA
in both, with cal_err clear, over their 30 samples each. Their dips of
V_TOP at a trim edge reach 6.75% and 6.85%, at fast_hot, as in the CI
draw (trim_knock_samples, out of reach).

The model row compares the model with the transistors on the temperature
sweep of the calibrated code, a sweep that its fit leaves out (code sweeps
at -20, 27 and 85 C without the calibrated code). Before that change, when
the fit included the sweep, the row read 0.092, 0.070 and 0.126% (the CI
run of 2026-12-25, 13:19 UTC, tabulated at commit bcc576f).

Extraction against schematic, the latter from the same benches run with
`signoff sim signoff/mektrimbias.toml calibrate drift line --schematic`
and `signoff sim signoff/mektrimbias.toml loop --schematic --samples 0`
(no wire loads in the core's schematic), both at commit 8a66d3d, and the
former from the CI run of that commit:

| Figure | View | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Calibrated current, uA | extracted | 9.93 to 10.05 | 9.90 to 10.06 | 9.94 to 10.07 |
| | schematic | 9.88 to 10.08 | 9.91 to 10.08 | 9.89 to 10.09 |
| Dip of V_TOP at a trim edge, calibrate samples, % | extracted | 2.60 to 5.84 | 1.54 to 2.83 | 2.67 to 6.75 |
| | schematic | 3.62 to 6.78 | 2.27 to 4.14 | 4.51 to 8.09 |
| Drift, ppm/C | extracted | 45.8 | 62.6 | 98.2 |
| | schematic | 44.9 | 61.8 | 99.0 |
| Line sensitivity, %/V | extracted | 0.185 | 0.134 | 0.090 |
| | schematic | 0.236 | 0.190 | 0.131 |
| Largest loop gain, dB | extracted | -3.42 | -3.90 | -3.11 |
| | schematic | -3.57 | -4.03 | -3.27 |

The datasheet, doc/datasheet.rst, gives the pins, the operating
conditions, the power-up sequence, every key parameter with its min, typ
and max, the output noise, the Verilog-A model and the main curves.

The corner crossings that the specification's ranges allow are run outside
CI by `make crossings`, and their table is in doc/crossings.rst.

## Layout of ztc_core

![ztc_core layout](doc/ztc_core.png)

scripts/layout_ztc_core.py draws the core from the kit's PCells with gdstk
(`make layout`, into build/gds/ztc_core.gds), taking every size from
spice/ztc_core.spice. The picture is generated from that GDS by
scripts/layout_png.py. The PMOS mirror and its cascodes sit at the top left
in common-centroid order with a dummy at each end, and the other NMOS
devices (the pair, MN_CAS, MN_FB and the bias stack) beside them at the top
right. The 6 pF MIM capacitor that holds the mirror gate to vdda through
a supply step lies over the PMOS band and rises above it, so that only
vdda-referred nets run under its bottom plate. The divider segments fill
the middle, interleaved about one centroid with dummy segments at both
ends, beside the 2.5 pF speed-up capacitor.
The trim segments sit above their switches and dummies at the bottom left.
A substrate tie ring surrounds the block. `signoff run signoff/ztc_core.toml` runs the kit's DRC,
LVS against the schematic, the extraction, the core's own loop bench and
the project's rule script for LU.b and the wide-metal spacing rules.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 2.7 to 3.6 V | Analog supply |
| vddd | supply | 1.08 to 1.32 V | Logic supply of sar_cal and the low side of the shifters |
| vss | ground | | Common ground and substrate |
| iout | output | vdda | 10 uA sourced into the column bias diode |
| pad | analog | vdda | Calibration copy to the off-chip 100 kOhm, 5 pF |
| vref | analog input | 1.0 V | Comparator reference |
| clk | input | vddd | 200 kHz calibration clock |
| rst_n | input | vddd | Calibration starts after release |
| done | output | vddd | Calibration finished, code held |
| cal_err | output | vddd | Set with done when the held code is 0 or 63, and when a calibration is abandoned; cleared by rst_n |
| trim_code[5:0] | output | vddd | Held code |

rst_n must be held low while vddd is below 1.08 V, at power-up and in any
vddd brownout. sar_cal has no power-on reset, and a vddd below 1.08 V
with rst_n high can leave it in any state, done included. The clock
must run for at least one edge after done, because that edge checks
core_ok once more (see below), and may stop after it. Release
rst_n at least 10 us after vdda has stopped rising at 2.7 V or more, after a
supply ramp of 10 us or slower. Calibration then ends within 8 cycles of
clk at the three sign-off corners. At ss MOS with wcs passives, 85 C and
2.7 V core_ok rises 9.86 us after a 10 us ramp on the nominal sample (the
corner crossings' startup run at ss_hot_low, commit b29d4d5), so it can
still be low when rst_n is released 10 us after the ramp, and calibration
then takes one cycle more. A slew of vdda faster than about 20 mV/us,
the power-up ramp included, holds core_ok low while it lasts and for some
microseconds after it: on a 10 us ramp core_ok rises 6.0 to 7.5 us after
the ramp ends at the three corners, and 7.3 to 8.3 us after it in 10 mismatch samples at slow_cold
(`signoff sim signoff/mektrimbias.toml startup`, with `--samples 0` for
the corners, at commit 683c1da). A slew of
that size during the search abandons it with cal_err set, because the trim
switch gates follow vdda and a slewing supply moves the pad copy by about
0.028% for each mV/us at tt (the supply rejection of 17.3 %/V at 100 kHz
divided by 2 pi times 100 kHz, from `signoff sim signoff/mektrimbias.toml
supply_rejection --corner tt` at commit 8a66d3d). A slower slew, below
the sense's trip at about 20 mV/us, so moves the calibrated current by
less than about 0.6%.

Calibration starts at the first clock edge after the synchronised rst_n is
high and core_ok has been high at the last two clock edges. Six decisions
take clock edges 2 to 7 after release when core_ok was already high before
release, edges 3 to 8 when core_ok rises just before it, and edges 4 to 9
when core_ok rises just after the first clock edge after the release. In
general the first decision comes at the third clock edge after core_ok
rises, and not before the second edge after the release. The two
core_ok samples have no reset, so whatever state they wake in, unknown
included, is shifted out in two clock edges, and core_ok may be high from
the first clock edge.

Only a release of rst_n starts a calibration. A search taken during a
supply recovery would decide with the pad copy out of compliance, so
sar_cal never searches on its own after a dip. The search is armed at the
first clock edge after the release at which core_ok is qualified (sampled
high at the two edges before it). When core_ok was already high, that is
the first edge after the release, so from the clock period of the release
until done a fall of core_ok abandons the search, also before the first
decision:

| Event | done | cal_err | Code and current |
|---|---|---|---|
| Search ends inside the range | set | clear | Held, iout half a step above the calibrated current |
| Search ends at code 0 or 63 (pad open, pad shorted, or a current at an end of the trim range) | set | set | Held at the end code |
| core_ok falls after done | stays set | stays clear | Held. The start-up block restarts the core and iout returns with the held code |
| core_ok already sampled low at the edge of the last decision, seen at the edge after done | set | set | Held, but the last decision may have been taken on a collapsing pad |
| core_ok falls after the search is armed and before done | clear | set | Reset code 100000, pad copy and comparator on, no further decision until the next release of rst_n |
| core_ok falls while rst_n is low, a clock edge or more before the release | clear | clear | Reset code 100000, the search waits for core_ok to be qualified again |
| rst_n low | clear | clear | Reset code 100000 |

When cal_err is set, pulse rst_n low to calibrate again once the supplies
are good. At code 0 or 63 the search cannot tell a current at an end of
the range from one beyond it, so cal_err says that the code sits at an end
of the range, not that the part is bad.

The range part of cal_err is decoded from the held code and done, so it
rises at the clock edge that sets done and always agrees with trim_code.
Only the code's flops take cmp_hi. A search that ends at code 62 passes 63
for an instant in the gates at that edge, and cal_err can pulse there for
the skew between two flops. Read cal_err at a clock edge after done, like
done itself.

core_ok reads high once the core runs and vdda is above 2.07 to 2.55 V,
depending on the corner and the code, which leaves at least 100 mV below
the lowest supply (sense bench of the CI run of commit 8a66d3d, codes 0 and 63
at the three corners, vdda falling and rising).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and the analog top |
| rtl/ | sar_cal and its d_cosim wrapper |
| va/ | Verilog-A model of the output current (`make model`), and in va/cards its card at each corner (`make model-cards`) |
| flow/ | Settings, constraints and script of the stock OpenROAD flow of sar_cal (`make flow`) |
| benches/ | ngspice decks and their post-processing scripts |
| measure/ | Measurement package used by every bench |
| scripts/ | Layout of ztc_core (`make layout`), its picture, the extraction reduction (`make extraction`), the rule script (`make rules`), the crossings run (`make crossings`), the gm/ID tables (`make gmid`), the datasheet's plots and table (`make datasheet`) and the model record (`make model-record`) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet with its plots and parameter table (`make datasheet`), design review, design failures, corner crossings and the layout picture |
| tests/ | Tests of the measurement package and the scripts, and the planted faults (tests/faults/) |
