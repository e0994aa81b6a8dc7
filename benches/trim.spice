* mektrimbias trim codes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/benches/core_inputs.inc

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies and the held state
* The half-step segment is inserted and the pad copy and comparator bias
* are off, as after done.
VA vdda 0 pwl(0 0 10u {vdd})
VD vddd 0 {vddd}
VHIGH high 0 {vddd}
VLOW low 0 0
RHS high half_step 2k
RPE low pad_en 2k
RCE low cmp_en 2k

* codes 0 to 63, 10 us each after a 10 us ramp and 30 us of start-up
* Each bit is a square wave of twice the period of the bit below it, so
* the code counts up. Logic levels come through 2 kOhm as from sar_cal.
VT0 src0 0 pulse(0 {vddd} 50u 1n 1n 10u 20u)
VT1 src1 0 pulse(0 {vddd} 60u 1n 1n 20u 40u)
VT2 src2 0 pulse(0 {vddd} 80u 1n 1n 40u 80u)
VT3 src3 0 pulse(0 {vddd} 120u 1n 1n 80u 160u)
VT4 src4 0 pulse(0 {vddd} 200u 1n 1n 160u 320u)
VT5 src5 0 pulse(0 {vddd} 360u 1n 1n 320u 640u)
RT0 src0 trim0 2k
RT1 src1 trim1 2k
RT2 src2 trim2 2k
RT3 src3 trim3 2k
RT4 src4 trim4 2k
RT5 src5 trim5 2k

XIN vdda vddd 0 trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half pad_on pad_on_n cmp_on cmp_on_n core_inputs

XCORE vdda 0 top top pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half
+ pad_on pad_on_n cmp_on cmp_on_n ztc_core
XSTART vdda 0 top pg pcas vn core_ok_a startup

* loads
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
RPAD pad 0 100k
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(VIOUT) v(top) v(xstart.kick)
tran 50n 680u
wrdata trim_tran.txt i(VIOUT) v(top) v(xstart.kick)
.endc

.end
