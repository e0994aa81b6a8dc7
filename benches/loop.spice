* mektrimbias self-bias loop

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/benches/core_inputs.inc

.param vdd=3.3 vddd=1.2
* A tighter charge tolerance than the default 1e-14 C keeps the kick of
* the open copy from stopping a mismatch sample with 'timestep too small'.
.option method=gear reltol=1e-4 chgtol=1e-16

* supplies
VA vdda 0 {vdd}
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

* closed loop, current injected at the feed copy output
* The feed copy is a cascoded current source, so injecting current there
* breaks the loop with the load seen as it is in the circuit.
XLOOP vdda 0 top feed pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half
+ pad_on pad_on_n cmp_on cmp_on_n ztc_core
XSTART vdda 0 top pg pcas vn core_ok_a startup
VPROBE feed top 0
IINJ 0 top dc 0 ac 1
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
CLINE iout 0 2p
RPAD pad 0 100k
CPAD pad 0 5p
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

* open loop, V_TOP forced and swept slowly
* The bias branch has a zero-current state of its own, which a DC sweep
* falls into. So this copy is powered only in the transient and started by
* a pulse on its mirror and cascode gates.
VA_O vdda_o 0 dc 0 pwl(0 0 5u {vdd})
VKICK_O kick_o 0 dc 0 pwl(0 0 6u 0 7u {vdd} 20u {vdd} 21u 0)
XMKICK_G pg_o kick_o 0 0 sg13_hv_nmos w=0.5u l=2u
XMKICK_C pcas_o kick_o 0 0 sg13_hv_nmos w=0.5u l=2u
XIN_O vdda_o vddd 0 trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en
+ short5_o short4_o short3_o short2_o short1_o short0_o short_half_o
+ keep5_o keep4_o keep3_o keep2_o keep1_o keep0_o keep_half_o pad_on_o pad_on_n_o cmp_on_o cmp_on_n_o core_inputs
XOPEN vdda_o 0 top_o feed_o pg_o pcas_o vn_o iout_o pad_o cmpb_o
+ short5_o short4_o short3_o short2_o short1_o short0_o short_half_o
+ keep5_o keep4_o keep3_o keep2_o keep1_o keep0_o keep_half_o
+ pad_on_o pad_on_n_o cmp_on_o cmp_on_n_o ztc_core
VFEED feed_o top_o 0
VTOP top_o 0 dc 0 pwl(0 0 5u 2.0 50u 2.0 1.05m 0.6)
VIOUT_O iout_o iout_load_o 0
XMLOAD_O iout_load_o iout_load_o 0 0 sg13_hv_nmos w=2u l=2u
RPAD_O pad_o 0 100k
XMBIAS_O cmpb_o cmpb_o 0 0 sg13_hv_nmos w=2u l=2u

* start-up block alone, V_TOP swept up slowly
XKICK vdda 0 top_k pg_k pcas_k vn_k core_ok_k startup
VTOP_K top_k 0 pwl(0 0.5 50u 0.5 1.05m 2.0)
VPG_K pg_k 0 {vdd-0.9}
VPCAS_K pcas_k 0 {vdd-1.3}
VVN_K vn_k 0 0.7

.nodeset v(top)={1.40+0.08*(3.3-vdd)} v(pg)={vdd-0.917-0.14*(3.3-vdd)} v(pcas)={vdd-1.286-0.07*(3.3-vdd)}
+ v(xloop.drain)={0.71+0.13*(3.3-vdd)} v(vn)={0.71+0.13*(3.3-vdd)} v(xloop.vncas)={1.62+0.3*(3.3-vdd)}
+ v(xloop.fb)={1.047+0.066*(3.3-vdd)} v(xstart.kick)=0 v(xstart.kick_n)={vdd}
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
* The slew sense of both start-up blocks at rest, and the start-up copy
* alone with V_TOP held at 0.5 V, so its kick is on. Without these, Newton
* fails at slow_cold and in most of its mismatch samples, and dynamic gmin
* stepping takes some 45 s at each of the three operating points
* (doc/failures.rst, loop bench slow at slow_cold).
.nodeset v(xstart.hold)={vdd} v(xstart.hold_n)=0 v(xstart.steady)={vdd} v(xstart.slewing)=0
+ v(xstart.falling)=0 v(xstart.falling_n)={vdd} v(xstart.rising_n)={vdd} v(xstart.sense_d)=0.75
.nodeset v(xkick.kick)={vdd} v(xkick.kick_n)=0 v(xkick.low)={vdd} v(xkick.ok_n)={vdd}
+ v(xkick.hold)={vdd} v(xkick.hold_n)=0 v(xkick.steady)={vdd} v(xkick.slewing)=0
+ v(xkick.falling)=0 v(xkick.falling_n)={vdd} v(xkick.rising_n)={vdd} v(xkick.sense_d)=0.7

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* return ratio at the wanted point
echo "loop: wanted point"
* Newton from the guesses above needs more than the default 100 iterations
* at some corners. ngspice's gmin stepping takes itl2 as its limit for each
* step, and one mismatch sample at slow_cold needs more than the default 50.
option itl1=3000 itl2=300
op
let closed_top = v(top)
let closed_iout = i(VIOUT)
let closed_kick = v(xstart.kick)
echo "top iout kick" > loop_op.txt
echo "$&closed_top $&closed_iout $&closed_kick" >> loop_op.txt
ac dec 20 10 1g
let ratio = i(VPROBE)/(1+i(VPROBE))
wrdata loop_ac.txt ratio

* crossings and the start-up threshold
echo "loop: crossings"
tran 0.5u 1.05m
let load = i(VFEED)-i(VTOP)
let feed_current = i(VFEED)
wrdata loop_sweep.txt v(top_o) feed_current load v(top_k) v(xkick.kick) v(vdda_o)
.endc

.end
