* comparator testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/comparator.spice
.include ../../spice/level_up.spice
.include ../../spice/level_down.spice

.param vdda_v=3.3 vddd_v=1.2
.temp 27
.option method=gear reltol=1e-4

* supplies, bias copy on its own source so that idd includes it
VA vdda 0 {vdda_v}
VB vbias_sup 0 {vdda_v}
VC vcopy_sup 0 {vdda_v}
VL vshift_sup 0 {vdda_v}
VD vddd 0 {vddd_v}

* 2 uA bias copy, switched off with the comparator as in the core
IREF pref 0 2u
XMBD pref pref vbias_sup vbias_sup sg13_hv_pmos w=8u l=4u
XMBC bcopy pref vcopy_sup vcopy_sup sg13_hv_pmos w=8u l=4u
XMBE ibias en_n bcopy vcopy_sup sg13_hv_pmos w=2u l=0.45u

* enable through level_up, off from 0.5 to 4.5 us
VEN en_src 0 pwl(0 {vddd_v} 0.5u {vddd_v} 0.51u 0 4.5u 0 4.51u {vddd_v})
REN en_src en_in 1k
XEN vshift_sup vddd 0 en_in en en_n level_up

* reference through 1 kOhm
VREF vref_src 0 1.0
RREF vref_src inn 1k

* The pad is stepped through 1 kOhm into its 5 pF, so that each step settles in
* tens of ns and the delay is the comparator's own. Each overdrive starts from
* 100 mV on the other side. VS is 0 except in the DC sweeps.
VP pad_step 0 pwl(0 1.1 9u 1.1 9.01u 0.9 12u 0.9 12.01u 1.001 15u 1.001 15.01u 1.1
+ 18u 1.1 18.01u 0.999 21u 0.999 21.01u 0.9 24u 0.9 24.01u 1.01 27u 1.01 27.01u 1.1
+ 30u 1.1 30.01u 0.99)
VS pad_src pad_step 0
RP pad_src inp 1k
CP inp 0 5p

XDUT vdda 0 inp inn ibias en en_n out comparator

* next stage and wires
XCW out 0 cparasitic c=20f
XLD vdda vddd 0 out dout level_down
XCB dout 0 cparasitic c=10f
XCD dout 0 cparasitic c=20f

.control
set num_threads=1
save v(vdda) v(inp) v(inn) v(out) v(dout) i(VA) i(VC)

echo "comparator: offset sweeps"
dc VS -0.11 -0.09 10u
let half = v(vdda)[0]/2
meas dc trip_up find v(inp) when v(out)=$&half cross=1
let trip_up_mv = 1e3*(trip_up - v(inn)[0])
dc VS -0.09 -0.11 -10u
let half = v(vdda)[0]/2
meas dc trip_down find v(inp) when v(out)=$&half cross=1
let trip_down_mv = 1e3*(trip_down - v(inn)[0])

echo "comparator: pad range"
dc VS -1.1 0.4 0.05
let out_pad_0v_v = v(out)[0]
let out_pad_1v5_v = v(out)[length(v(out))-1]

echo "comparator: transient"
tran 2n 33u
let half = v(vdda)[0]/2
meas tran t_enable trig at=4.5u targ v(out) val=$&half td=4.5u rise=1
meas tran t_rise_1mv trig at=12u targ v(out) val=$&half td=12u rise=1
meas tran t_fall_1mv trig at=18u targ v(out) val=$&half td=18u fall=1
meas tran t_rise_10mv trig at=24u targ v(out) val=$&half td=24u rise=1
meas tran t_fall_10mv trig at=30u targ v(out) val=$&half td=30u fall=1

* currents and levels once settled
meas tran ia_off avg i(VA) from=4u to=4.4u
meas tran ic_off avg i(VC) from=4u to=4.4u
meas tran ia_high avg i(VA) from=8.5u to=8.9u
meas tran ic_high avg i(VC) from=8.5u to=8.9u
meas tran ia_low avg i(VA) from=11.5u to=11.9u
meas tran ic_low avg i(VC) from=11.5u to=11.9u
meas tran ia_plus_1mv avg i(VA) from=14.5u to=14.9u
meas tran ic_plus_1mv avg i(VC) from=14.5u to=14.9u
meas tran ia_minus_1mv avg i(VA) from=20.5u to=20.9u
meas tran ic_minus_1mv avg i(VC) from=20.5u to=20.9u
meas tran out_off avg v(out) from=4u to=4.4u
meas tran out_high avg v(out) from=8.5u to=8.9u
meas tran out_low avg v(out) from=11.5u to=11.9u
meas tran dout_high avg v(dout) from=8.5u to=8.9u
meas tran dout_low avg v(dout) from=11.5u to=11.9u

let offset_mv = (dc1.trip_up_mv + dc2.trip_down_mv)/2
let hysteresis_mv = dc1.trip_up_mv - dc2.trip_down_mv
let out_pad_0v_v = dc3.out_pad_0v_v
let out_pad_1v5_v = dc3.out_pad_1v5_v
let enable_us = 1e6*t_enable
let delay_rise_1mv_us = 1e6*t_rise_1mv
let delay_fall_1mv_us = 1e6*t_fall_1mv
let delay_rise_10mv_us = 1e6*t_rise_10mv
let delay_fall_10mv_us = 1e6*t_fall_10mv
let idd_on_ua = -1e6*min(ia_high + ic_high, ia_low + ic_low)
let idd_1mv_ua = -1e6*min(ia_plus_1mv + ic_plus_1mv, ia_minus_1mv + ic_minus_1mv)
let idd_off_ua = -1e6*(ia_off + ic_off)
let ibias_ua = -1e6*ic_low
let out_high_v = out_high
let out_low_v = out_low
let out_off_v = out_off
let dout_high_v = dout_high
let dout_low_v = dout_low
echo "results"
print offset_mv hysteresis_mv out_pad_0v_v out_pad_1v5_v
print delay_rise_1mv_us delay_fall_1mv_us delay_rise_10mv_us delay_fall_10mv_us enable_us
print idd_on_ua idd_1mv_ua idd_off_ua ibias_ua
print out_high_v out_low_v out_off_v dout_high_v dout_low_v
.endc

.end
