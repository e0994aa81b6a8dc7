* mektrimbias supply rejection of the output current

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/benches/core_inputs.inc

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies, with the AC unit on vdda
VA vdda 0 dc {vdd} ac 1
VD vddd 0 {vddd}

* held state after done through the logic's output resistance
* Code 011101, the calibrated code at tt. The half-step segment is
* inserted and the pad copy and comparator bias are off.
VHIGH high 0 {vddd}
VLOW low 0 0
RT5 low trim5 2k
RT4 high trim4 2k
RT3 high trim3 2k
RT2 high trim2 2k
RT1 low trim1 2k
RT0 high trim0 2k
RHS high half_step 2k
RPE low pad_en 2k
RCE low cmp_en 2k
XIN vdda vddd 0 trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half pad_on pad_on_n cmp_on cmp_on_n core_inputs

XCORE vdda 0 top top pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half
+ pad_on pad_on_n cmp_on cmp_on_n ztc_core
XSTART vdda 0 top pg pcas vn core_ok_a startup

* loads, with the sense source at the pin so that it sees the whole output current
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
CLINE iout_load 0 2p
RPAD pad 0 100k
CPAD pad 0 5p
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

* guesses for the wanted point, from the loop and start-up decks
.nodeset v(top)={1.40+0.08*(3.3-vdd)} v(pg)={vdd-0.917-0.14*(3.3-vdd)} v(pcas)={vdd-1.286-0.07*(3.3-vdd)}
+ v(xcore.drain)={0.71+0.13*(3.3-vdd)} v(vn)={0.71+0.13*(3.3-vdd)} v(xcore.vncas)={1.62+0.3*(3.3-vdd)}
+ v(xcore.fb)={1.047+0.066*(3.3-vdd)} v(xstart.kick)=0 v(xstart.kick_n)={vdd}
+ v(xstart.low)={0.49+0.15*(3.3-vdd)} v(xstart.sense)={0.49+0.15*(3.3-vdd)} v(xstart.vok)={vdd} v(xstart.ok_n)=0 v(core_ok_a)={vdd}
* the shifters at the held state, code 011101
+ v(keep5)=0 v(short5)={vdd} v(xin.xup5.held)=0 v(xin.xup5.held_n)={vdd} v(xin.xup5.phase_a)={vdd}
+ v(xin.xup5.phase_b)=0 v(keep4)={vdd} v(short4)=0 v(xin.xup4.held)={vdd} v(xin.xup4.held_n)=0
+ v(xin.xup4.phase_a)=0 v(xin.xup4.phase_b)={vdd} v(keep3)={vdd} v(short3)=0 v(xin.xup3.held)={vdd}
+ v(xin.xup3.held_n)=0 v(xin.xup3.phase_a)=0 v(xin.xup3.phase_b)={vdd} v(keep2)={vdd} v(short2)=0
+ v(xin.xup2.held)={vdd} v(xin.xup2.held_n)=0 v(xin.xup2.phase_a)=0 v(xin.xup2.phase_b)={vdd} v(keep1)=0
+ v(short1)={vdd} v(xin.xup1.held)=0 v(xin.xup1.held_n)={vdd} v(xin.xup1.phase_a)={vdd} v(xin.xup1.phase_b)=0
+ v(keep0)={vdd} v(short0)=0 v(xin.xup0.held)={vdd} v(xin.xup0.held_n)=0 v(xin.xup0.phase_a)=0
+ v(xin.xup0.phase_b)={vdd} v(keep_half)={vdd} v(short_half)=0 v(xin.xuph.held)={vdd} v(xin.xuph.held_n)=0
+ v(xin.xuph.phase_a)=0 v(xin.xuph.phase_b)={vdd} v(pad_on)=0 v(pad_on_n)={vdd} v(xin.xupp.held)=0
+ v(xin.xupp.held_n)={vdd} v(xin.xupp.phase_a)={vdd} v(xin.xupp.phase_b)=0 v(cmp_on)=0 v(cmp_on_n)={vdd}
+ v(xin.xupc.held)=0 v(xin.xupc.held_n)={vdd} v(xin.xupc.phase_a)={vdd} v(xin.xupc.phase_b)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point, judged by the post script
echo "supply_rejection: wanted point"
* Newton from the guesses above needs more than the default 100 iterations
* at some corners.
option itl1=1000
op
let held_iout = i(VIOUT)
let held_top = v(top)
let held_kick = v(xstart.kick)
let held_supply = v(vdda)
echo "iout top kick vdda" > supply_op.txt
echo "$&held_iout $&held_top $&held_kick $&held_supply" >> supply_op.txt

* output current per volt of vdda
echo "supply_rejection: ac"
ac dec 20 1 10meg
wrdata supply_ac.txt i(VIOUT)
.endc

.end
