* level_up testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/level_up.spice

.param vdda_v=3.3 vddd_v=1.2
.temp 27
.option method=gear reltol=1e-4

* supplies
VA vdda 0 {vdda_v}
VD vddd 0 {vddd_v}

* input through 1 kOhm with 10 ns edges
VIN src 0 pulse(0 {vddd_v} 1u 10n 10n 2u 4u)
RIN src in 1k

XDUT vdda vddd 0 in out out_n level_up

* load each output with a trim switch gate and its wire
XSW1 0 out 0 0 sg13_hv_nmos w=10u l=0.45u
XSW2 0 out_n 0 0 sg13_hv_nmos w=10u l=0.45u
XCW1 out 0 cparasitic c=20f
XCW2 out_n 0 cparasitic c=20f

.control
set num_threads=1
save v(in) v(out) v(out_n) v(vdda) v(vddd) i(VA) i(VD)
tran 0.2n 6u

echo "level_up: measuring"
let half_in = v(vddd)[0]/2
let half_out = v(vdda)[0]/2
meas tran t_rise_ns trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran t_fall_ns trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran t_rise_n_ns trig v(in) val=$&half_in rise=1 targ v(out_n) val=$&half_out fall=1
meas tran t_fall_n_ns trig v(in) val=$&half_in fall=1 targ v(out_n) val=$&half_out rise=1
meas tran out_high_v avg v(out) from=2.5u to=2.9u
meas tran out_low_v avg v(out) from=4.5u to=4.9u
meas tran outn_low_v avg v(out_n) from=2.5u to=2.9u
meas tran outn_high_v avg v(out_n) from=4.5u to=4.9u
meas tran ia_high avg i(VA) from=2.5u to=2.9u
meas tran ia_low avg i(VA) from=4.5u to=4.9u
meas tran id_high avg i(VD) from=2.5u to=2.9u
meas tran id_low avg i(VD) from=4.5u to=4.9u

let delay_ns = 1e9*max(max(t_rise_ns, t_fall_ns), max(t_rise_n_ns, t_fall_n_ns))
let idda_na = 1e9*max(abs(ia_high), abs(ia_low))
let iddd_na = 1e9*max(abs(id_high), abs(id_low))
echo "results"
print delay_ns
print out_high_v out_low_v outn_high_v outn_low_v
print idda_na iddd_na
.endc

.end
