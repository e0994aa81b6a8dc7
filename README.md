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

RESULTS_TABLE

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
reset, so a release before vddd is good can leave it in any state.
Calibration starts at the first clock edge after both the synchronised
rst_n and core_ok are high, and core_ok must have been high for ten clock
edges first. Six decisions take clock edges 2 to 7 after release. If
core_ok falls at any time, sar_cal returns to its reset state and
calibrates again once core_ok is back.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and the analog top |
| rtl/ | sar_cal and its d_cosim wrapper |
| benches/ | ngspice decks and their post-processing scripts |
| measure/ | Measurement package used by every bench |
| scripts/ | gm/ID tables of the hv devices (`make gmid`) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and design failures |
| tests/ | Tests of the measurement package |
