* mektrimbias analog top

.subckt mektrimbias vdda vddd vss iout pad vref
+ trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en cmp_hi core_ok

* core and start-up
xcore vdda vss top top pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half
+ pad_on pad_on_n cmp_on cmp_on_n ztc_core
xstart vdda vss top pg pcas vn core_ok_a startup

* comparator, pad against vref
xcmp vdda vss pad vref cmpb cmp_on cmp_on_n cmp_out comparator

* trim and enables up to vdda
* A clear bit leaves out_n high, which closes its switch and shorts the
* segment, so a set bit inserts it. out drives the switch's dummies.
xup5 vdda vddd vss trim5 keep5 short5 level_up
xup4 vdda vddd vss trim4 keep4 short4 level_up
xup3 vdda vddd vss trim3 keep3 short3 level_up
xup2 vdda vddd vss trim2 keep2 short2 level_up
xup1 vdda vddd vss trim1 keep1 short1 level_up
xup0 vdda vddd vss trim0 keep0 short0 level_up
xuph vdda vddd vss half_step keep_half short_half level_up
xupp vdda vddd vss pad_en pad_on pad_on_n level_up
xupc vdda vddd vss cmp_en cmp_on cmp_on_n level_up

* comparator and core_ok down to vddd
xdnc vdda vddd vss cmp_out cmp_hi level_down
xdno vdda vddd vss core_ok_a core_ok level_down

* wire loads
* The logic nets from sar_cal to the shifters carry their route too.
* Without it the bridge's 0.2 ns edge through 2 kOhm met only the gates of
* a thin-oxide inverter, and a calibrate sample at fast_hot stopped with
* 'timestep too small' on that inverter's output.
XCL5 trim5 vss cparasitic c=20f
XCL4 trim4 vss cparasitic c=20f
XCL3 trim3 vss cparasitic c=20f
XCL2 trim2 vss cparasitic c=20f
XCL1 trim1 vss cparasitic c=20f
XCL0 trim0 vss cparasitic c=20f
XCLH half_step vss cparasitic c=20f
XCLP pad_en vss cparasitic c=20f
XCLC cmp_en vss cparasitic c=20f
XCW5 short5 vss cparasitic c=30f
XCW4 short4 vss cparasitic c=30f
XCW3 short3 vss cparasitic c=30f
XCW2 short2 vss cparasitic c=30f
XCW1 short1 vss cparasitic c=30f
XCW0 short0 vss cparasitic c=30f
XCWH short_half vss cparasitic c=30f
XCWP pad vss cparasitic c=50f
XCWO iout vss cparasitic c=50f
XCWC cmp_out vss cparasitic c=20f
XCWK core_ok_a vss cparasitic c=20f
XCWB cmpb vss cparasitic c=30f

.ends mektrimbias
