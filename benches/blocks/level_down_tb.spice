* level_down testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/level_down.spice

.param vdda_v=3.3 vddd_v=1.2
.temp 27
.option method=gear reltol=1e-4

* supplies, one vddd source per instance
VA vdda 0 {vdda_v}
VAOFF vdda_off 0 0
VD1 vddd1 0 {vddd_v}
VD2 vddd2 0 {vddd_v}
VD3 vddd3 0 {vddd_v}

* input through 1 kOhm with 10 ns edges
VIN src 0 pulse(0 {vdda_v} 1u 10n 10n 2u 4u)
RIN src in 1k

* normal operation
XDUT vdda vddd1 0 in out level_down
XCB1 out 0 cparasitic c=10f
XCW1 out 0 cparasitic c=20f

* vdda absent, input held at 0 through 1 kOhm
RLOW in_low 0 1k
XOFF1 vdda_off vddd2 0 in_low out_low level_down
XCB2 out_low 0 cparasitic c=10f
XCW2 out_low 0 cparasitic c=20f

* vdda absent, input left floating
XOFF2 vdda_off vddd3 0 in_float out_float level_down
XCB3 out_float 0 cparasitic c=10f
XCW3 out_float 0 cparasitic c=20f

.control
set num_threads=1
save v(in) v(out) v(out_low) v(out_float) v(vdda) v(vddd1) v(xdut.a) v(xdut.lost) i(VD1) i(VA) i(VD2) i(VD3)
tran 0.2n 6u

echo "level_down: measuring"
let half_in = v(vdda)[0]/2
let half_out = v(vddd1)[0]/2
meas tran t_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran t_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran v_high avg v(out) from=2.5u to=2.9u
meas tran v_low avg v(out) from=4.5u to=4.9u
meas tran i_high avg i(VD1) from=2.5u to=2.9u
meas tran i_low avg i(VD1) from=4.5u to=4.9u
meas tran i_off avg i(VD2) from=4.5u to=4.9u
meas tran v_absent avg v(out_low) from=4.5u to=4.9u
meas tran v_absent_float avg v(out_float) from=4.5u to=4.9u
meas tran v_lv_gate max v(xdut.a) from=0.1u to=6u

let delay_ns = 1e9*max(t_rise, t_fall)
let out_high_v = v_high
let out_low_v = v_low
let iddd_na = 1e9*max(abs(i_high), abs(i_low))
let iddd_absent_na = 1e9*abs(i_off)
let out_absent_v = v_absent
let out_absent_float_v = v_absent_float
let lv_gate_max_v = v_lv_gate
echo "results"
print delay_ns out_high_v out_low_v iddd_na
print out_absent_v out_absent_float_v iddd_absent_na lv_gate_max_v
.endc

.end
