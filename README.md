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

## Results

Every figure below comes from the schematic. No block is drawn yet, so no
figure is from an extracted layout. Each names the bench of
`signoff/mektrimbias.toml` that made it.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Delivered current, whole circuit from power-up | 9.7 to 10.3 uA | 9.98 | 9.98 | 9.99 | main |
| Calibrated current, 10 mismatch samples a corner | 9.7 to 10.3 uA | 9.96 to 10.06 | 9.95 to 10.05 | 9.94 to 9.99 | calibrate |
| Drift, calibrated at 27 C, -20 to 85 C, box method | 350 ppm/C | 48.7 | 69.2 | 93.9 | drift |
| Line sensitivity, 2.7 to 3.6 V | 1 %/V | 0.074 | 0.044 | 0.124 | line |
| Start-up settling, 10 mismatch samples | 50 us | 13.9 to 14.1 | 13.5 to 13.9 | 15.1 to 15.5 | startup |
| Calibration cycles | 8 | 7 | 7 | 7 | main |
| Supply current after calibration | 60 uA | 32.6 | | | main |
| Largest trim step | 1 % | 0.574 | 0.567 | 0.559 | trim |
| Smallest trim step | above 0 % | 0.440 | 0.436 | 0.396 | trim |
| Trim range, codes 0 and 63 against code 32 | | -15.6, +15.5 % | -15.5, +15.3 % | -15.0, +14.2 % | trim |
| Largest loop gain at the wanted point | 0 dB | -1.94 | -2.57 | -1.47 | loop |
| Phase margin (no unity crossing) | 45 deg | 180 | 180 | 180 | loop |
| Loop gain at DC, T | | 0.66 | 0.63 | 0.68 | loop |
| Start-up threshold against the lower and wanted crossings | 50 mV each | 310, 306 mV | 437, 145 mV | 129, 541 mV | loop |
| Logic bench failures and unknown outputs after reset | 0 | 0, 0 | | | logic |
| Model against transistors | 1 % | not built | | | model |

The figures come from one `signoff run signoff/mektrimbias.toml`, except
the start-up settling at tt and fast_hot, which comes from `signoff sim`
runs of the startup bench made while working. The specification judges
start-up at slow_cold only. The stretch row (drift of 120 ppm/C or less at
typical) is met at 48.7 ppm/C. The comparator's offset is included in the
calibrated current. A Monte-Carlo copy of the comparator block bench
(benches/blocks/comparator_tb.spice) gave a 3-sigma offset of 5.4 mV over
200 samples at tt.

The whole list of what is not met yet, with the reason for each, is in
signoff/pending.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus
bridge (ivlng), Icarus Verilog, Python 3 with NumPy, and the sign-off
command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed
off.

Run the whole circuit at the typical corner, which prints the delivered
current (iout_ua):

    make tt

Run the measurement tests:

    make test

`.ci/run` installs what it needs, builds everything from source, runs the
tests and then `signoff run` on every configuration in signoff/.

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
| trim_code[5:0] | output | vddd | Held code |

rst_n must be held low until vddd is valid. sar_cal has no other power-on
reset, so a release before vddd is good can leave it in any state. Release
rst_n at least 2 us after vdda has stopped rising at 2.7 V or more, after a
supply ramp of 10 us or slower. Calibration then ends within 8 cycles of
clk. Decisions taken while vdda still rises are wrong: on a ramp of 33
mV/us the core delivers about 4% less current and the code comes out 9
steps high, so rst_n must not be released before the ramp ends.

Calibration starts at the first clock edge after the synchronised rst_n is
high and core_ok has been high at the last two clock edges. Six decisions
take clock edges 2 to 7 after release when core_ok was already high before
release, and edges 3 to 8 when core_ok rises just before it. If core_ok
falls at any time, sar_cal returns to its reset state and calibrates again
once core_ok is back. The two core_ok samples have no reset, so whatever
state they wake in, unknown included, is shifted out in two clock edges,
and core_ok may be high from the first clock edge.

core_ok reads high once the core runs and vdda is above 2.10 to 2.52 V,
depending on the corner and the code, which leaves at least 100 mV below
the lowest supply.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and the analog top |
| rtl/ | sar_cal and its d_cosim wrapper |
| benches/ | ngspice decks and their post-processing scripts |
| measure/ | Measurement package used by every bench |
| scripts/ | Layout of ztc_core (`make layout`), its picture, the extraction reduction (`make extraction`), the rule script (`make rules`), the crossings run (`make crossings`) and the gm/ID tables (`make gmid`) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design failures, corner crossings and the layout picture |
| tests/ | Tests of the measurement package and the scripts, and the planted faults (tests/faults/) |
