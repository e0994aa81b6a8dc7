* mektrimbias trim codes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* supply and the held state
* The half-step segment is inserted and the pad copy and comparator bias
* are off, as after done.
VA vdda 0 pwl(0 0 10u {vdd})
VOPEN open 0 0
VSHUT shut 0 {vdd}

* codes 0 to 63, 10 us each after a 10 us ramp and 30 us of start-up
* Each gate is a square wave of twice the period of the bit below it, so
* the code counts up. A high gate shorts its segment, so the bit is clear.
VS0 short0 0 pulse({vdd} 0 50u 100n 100n 9.8u 20u)
VS1 short1 0 pulse({vdd} 0 60u 100n 100n 19.8u 40u)
VS2 short2 0 pulse({vdd} 0 80u 100n 100n 39.8u 80u)
VS3 short3 0 pulse({vdd} 0 120u 100n 100n 79.8u 160u)
VS4 short4 0 pulse({vdd} 0 200u 100n 100n 159.8u 320u)
VS5 short5 0 pulse({vdd} 0 360u 100n 100n 319.8u 640u)

* complements for the switch dummies
VK0 keep0 0 pulse(0 {vdd} 50u 100n 100n 9.8u 20u)
VK1 keep1 0 pulse(0 {vdd} 60u 100n 100n 19.8u 40u)
VK2 keep2 0 pulse(0 {vdd} 80u 100n 100n 39.8u 80u)
VK3 keep3 0 pulse(0 {vdd} 120u 100n 100n 79.8u 160u)
VK4 keep4 0 pulse(0 {vdd} 200u 100n 100n 159.8u 320u)
VK5 keep5 0 pulse(0 {vdd} 360u 100n 100n 319.8u 640u)

XCORE vdda 0 top top pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 open
+ keep5 keep4 keep3 keep2 keep1 keep0 shut open shut open shut ztc_core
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
