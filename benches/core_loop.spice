* ztc_core loop gain, drawn core alone

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* supply, ramped in the start-up transient
VA vdda 0 dc {vdd} pwl(0 0 5u {vdd})

* held code 100000 with the pad copy and comparator bias on, static through 2 kOhm
RS5 short5 0 2k
RS4 short4 vdda 2k
RS3 short3 vdda 2k
RS2 short2 vdda 2k
RS1 short1 vdda 2k
RS0 short0 vdda 2k
RSH short_half vdda 2k
RK5 keep5 vdda 2k
RK4 keep4 0 2k
RK3 keep3 0 2k
RK2 keep2 0 2k
RK1 keep1 0 2k
RK0 keep0 0 2k
RKH keep_half 0 2k
RPE pad_en vdda 2k
RPN pad_en_n 0 2k
RCE cmp_en vdda 2k
RCN cmp_en_n 0 2k

* start-up kick on the mirror and cascode gates
* The bias loop has a zero-current state of its own, so the transient
* starts it with a pulse after the supply ramp. The pulse is let go over
* 40 us, because a sudden release drops V_TOP below the lower crossing
* before the mirror gates recover. It is 0 V at DC.
VKICK kick 0 dc 0 pwl(0 0 6u 0 7u {vdd} 20u {vdd} 60u 0)
XMKICK_G pg kick 0 0 sg13_hv_nmos w=0.5u l=2u
XMKICK_C pcas kick 0 0 sg13_hv_nmos w=0.5u l=2u

* core, loop broken at the feed copy's output
* The feed copy is a cascoded current source, so current injected there
* breaks the loop with its load as it is in the circuit.
XCORE vdda 0 top feed pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half pad_en pad_en_n cmp_en cmp_en_n ztc_core
VPROBE feed top 0
IINJ 0 top dc 0 ac 1

* loads of the output, pad and comparator bias
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
CLINE iout 0 2p
RPAD pad 0 100k
CPAD pad 0 5p
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

* nodesets, replaced by the started state before the operating point
* Newton finds the wanted point from the started state only when the
* mirror's inner nodes, the pair's sources and the trim taps are set too.
.param ns_top=1.4 ns_pg=2.4 ns_pcas=2.0 ns_vn=0.71 ns_iout=1.05 ns_pad=1.0 ns_cmpb=0.79
+ ns_drain=0.7 ns_vncas=1.6 ns_lo=1.3 ns_hi=1.31 ns_fb=1.05 ns_slo=0.3 ns_shi=0.08
+ ns_pm=2.93 ns_pf=2.93 ns_po=2.93 ns_pp=2.93 ns_pb=2.93 ns_pn=2.93 ns_padcas=2.0 ns_cmpcas=2.0
+ ns_t6=1.07 ns_t5=1.05 ns_t4=1.05 ns_t3=1.05 ns_t2=1.05 ns_t1=1.05 ns_t0=1.05
.nodeset v(top)={ns_top} v(pg)={ns_pg} v(pcas)={ns_pcas} v(vn)={ns_vn} v(iout)={ns_iout}
+ v(pad)={ns_pad} v(cmpb)={ns_cmpb}
+ v(xcore.drain)={ns_drain} v(xcore.vncas)={ns_vncas} v(xcore.lo)={ns_lo} v(xcore.hi)={ns_hi}
+ v(xcore.fb)={ns_fb} v(xcore.slo)={ns_slo} v(xcore.shi)={ns_shi}
+ v(xcore.pm)={ns_pm} v(xcore.pf)={ns_pf} v(xcore.po)={ns_po} v(xcore.pp)={ns_pp}
+ v(xcore.pb)={ns_pb} v(xcore.pn)={ns_pn} v(xcore.padcas)={ns_padcas} v(xcore.cmpcas)={ns_cmpcas}
+ v(xcore.t6)={ns_t6} v(xcore.t5)={ns_t5} v(xcore.t4)={ns_t4} v(xcore.t3)={ns_t3}
+ v(xcore.t2)={ns_t2} v(xcore.t1)={ns_t1} v(xcore.t0)={ns_t0}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* start from zero with the kick
* The operating point at time zero, with vdda at 0 V, is the zero state.
* With uic instead, ngspice found no first step once the 6 pF gate hold
* capacitor sat between vdda and the mirror gate.
echo "core_loop: start"
tran 0.1u 100u
let start_iout = i(VIOUT)
let start_kick = v(kick)
wrdata core_loop_start.txt start_iout start_kick

* take the started state as the nodesets of the operating point
let last = length(v(top)) - 1
foreach node top pg pcas vn iout pad cmpb
  let value = v($node)[last]
  alterparam ns_$node = $&value
end
foreach node drain vncas lo hi fb slo shi pm pf po pp pb pn padcas cmpcas t6 t5 t4 t3 t2 t1 t0
  let value = v(xcore.$node)[last]
  alterparam ns_$node = $&value
end
reset

* operating point and return ratio
echo "core_loop: wanted point"
op
let op_top = v(top)
let op_iout = i(VIOUT)
let op_kick = v(kick)
echo "top iout kick" > core_loop_op.txt
echo "$&op_top $&op_iout $&op_kick" >> core_loop_op.txt
ac dec 20 10 1g
let ratio = i(VPROBE)/(1+i(VPROBE))
wrdata core_loop_ac.txt ratio

* FB tap against V_TOP, which the speed-up capacitor holds at high frequency
let tap = v(xcore.fb)/v(top)
wrdata core_loop_tap.txt tap
echo "core_loop: done"
.endc

.end
