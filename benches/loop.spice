* mektrimbias self-bias loop

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* supply and held code 100000, pad copy and comparator bias on
VA vdda 0 {vdd}
VSHORT shorted 0 {vdd}
VOPEN open 0 0

* closed loop, current injected at the feed copy output
* The feed copy is a cascoded current source, so injecting current there
* breaks the loop with the load seen as it is in the circuit.
XLOOP vdda 0 top feed pg pcas vn iout pad cmpb
+ open shorted shorted shorted shorted shorted shorted
+ shorted open open open open open open
+ shorted open shorted open ztc_core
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
XOPEN vdda_o 0 top_o feed_o pg_o pcas_o vn_o iout_o pad_o cmpb_o
+ open shorted shorted shorted shorted shorted shorted
+ shorted open open open open open open
+ shorted open shorted open ztc_core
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

.nodeset v(top)=1.4 v(pg)={vdd-0.92} v(pcas)={vdd-1.28} v(xloop.drain)=0.7 v(vn)=0.71
+ v(xloop.vncas)=1.45 v(xloop.lo)=1.3 v(xloop.hi)=1.31 v(xloop.fb)=1.05 v(xstart.kick)=0 v(xstart.kick_n)={vdd}
+ v(xstart.low)=0.3 v(xstart.sense)=0.55 v(xstart.vok)={vdd} v(xstart.ok_n)=0 v(core_ok_a)={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* return ratio at the wanted point
echo "loop: wanted point"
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
