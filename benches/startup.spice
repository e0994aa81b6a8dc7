* mektrimbias start-up

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/benches/core_inputs.inc

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* vdda ramps in 10 us with the logic supply already up
VA vdda 0 pwl(0 0 10u {vdd})
VD vddd 0 {vddd}

* reset state of sar_cal through its output resistance
* code 100000, half step shorted, pad copy and comparator bias on
VHIGH high 0 {vddd}
VLOW low 0 0
RT5 high trim5 2k
RT4 low trim4 2k
RT3 low trim3 2k
RT2 low trim2 2k
RT1 low trim1 2k
RT0 low trim0 2k
RHS low half_step 2k
RPE high pad_en 2k
RCE high cmp_en 2k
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
CLINE iout 0 2p
RPAD pad 0 100k
CPAD pad 0 5p
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

* guesses for the operating point after the transient, fitted to the
* three corners' transients
.nodeset v(top)={1.40+0.08*(3.3-vdd)} v(pg)={vdd-0.917-0.14*(3.3-vdd)} v(pcas)={vdd-1.286-0.07*(3.3-vdd)}
+ v(xcore.drain)={0.71+0.13*(3.3-vdd)} v(vn)={0.71+0.13*(3.3-vdd)} v(xcore.vncas)={1.62+0.3*(3.3-vdd)}
+ v(xcore.fb)={1.047+0.066*(3.3-vdd)} v(xstart.kick)=0 v(xstart.kick_n)={vdd}
+ v(xstart.low)={0.49+0.15*(3.3-vdd)} v(xstart.sense)={0.49+0.15*(3.3-vdd)} v(xstart.vok)={vdd} v(xstart.ok_n)=0 v(core_ok_a)={vdd}
* the shifters at the reset state
+ v(keep5)={vdd} v(short5)=0 v(xin.xup5.held)={vdd} v(xin.xup5.held_n)=0 v(xin.xup5.phase_a)=0
+ v(xin.xup5.phase_b)={vdd} v(keep4)=0 v(short4)={vdd} v(xin.xup4.held)=0 v(xin.xup4.held_n)={vdd}
+ v(xin.xup4.phase_a)={vdd} v(xin.xup4.phase_b)=0 v(keep3)=0 v(short3)={vdd} v(xin.xup3.held)=0
+ v(xin.xup3.held_n)={vdd} v(xin.xup3.phase_a)={vdd} v(xin.xup3.phase_b)=0 v(keep2)=0 v(short2)={vdd}
+ v(xin.xup2.held)=0 v(xin.xup2.held_n)={vdd} v(xin.xup2.phase_a)={vdd} v(xin.xup2.phase_b)=0 v(keep1)=0
+ v(short1)={vdd} v(xin.xup1.held)=0 v(xin.xup1.held_n)={vdd} v(xin.xup1.phase_a)={vdd} v(xin.xup1.phase_b)=0
+ v(keep0)=0 v(short0)={vdd} v(xin.xup0.held)=0 v(xin.xup0.held_n)={vdd} v(xin.xup0.phase_a)={vdd}
+ v(xin.xup0.phase_b)=0 v(keep_half)=0 v(short_half)={vdd} v(xin.xuph.held)=0 v(xin.xuph.held_n)={vdd}
+ v(xin.xuph.phase_a)={vdd} v(xin.xuph.phase_b)=0 v(pad_on)={vdd} v(pad_on_n)=0 v(xin.xupp.held)={vdd}
+ v(xin.xupp.held_n)=0 v(xin.xupp.phase_a)=0 v(xin.xupp.phase_b)={vdd} v(cmp_on)={vdd} v(cmp_on_n)=0
+ v(xin.xupc.held)={vdd} v(xin.xupc.held_n)=0 v(xin.xupc.phase_a)=0 v(xin.xupc.phase_b)={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* power up
save v(top) i(VIOUT) v(xstart.kick) v(vdda) v(core_ok_a)
tran 20n 100u
wrdata startup_tran.txt v(top) i(VIOUT) v(xstart.kick) v(vdda) v(core_ok_a)

* the wanted point of this sample at the same code, supply held
let supply = v(vdda)[length(v(vdda))-1]
set vsupply = "$&supply"
alter @VA[pwl] = [ 0 $vsupply 1 $vsupply ]
* Newton from the guesses above needs more than the default 100 iterations
* in some samples.
option itl1=1000
echo "startup: wanted point"
op
let wanted = i(VIOUT)
let wanted_top = v(top)
echo "wanted_iout wanted_top" > startup_op.txt
echo "$&wanted $&wanted_top" >> startup_op.txt
.endc

.end
