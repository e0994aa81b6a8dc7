* sar_cal d_cosim port mapping testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/sar_cal_dig.inc

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies
VA vdda 0 {vdd}
VD vddd 0 {vddd}

* clock, rising edges at multiples of 5 us
VCLK clk_src 0 pulse(0 {vddd} 0 10n 10n 2.49u 5u)
RCLK clk_src clk 1k

* release mid-period after core_ok has qualified, drop core_ok for one edge
* after done, then run a second search from a new release at 132.5 us
VRST rst_src 0 pwl(0 0 62.5u 0 62.51u {vddd} 127.5u {vddd} 127.51u 0 132.5u 0 132.51u {vddd})
RRST rst_src rst_n 1k
VOK ok_src 0 pwl(0 0 1u 0 1.01u {vddd} 102.5u {vddd} 102.51u 0 107.5u 0 107.51u {vddd})
ROK ok_src core_ok 1k

* comparator pattern for code 100110, decided on the edges at 70 to 95 us
* It stays low for the second search, which ends at code 63 with cal_err set.
VCMP cmp_src 0 pwl(0 0 72.5u 0 72.51u {vddd} 82.5u {vddd} 82.51u 0 92.5u 0 92.51u {vddd}
+ 127.5u {vddd} 127.51u 0)
RCMP cmp_src cmp_hi 1k

XDUT vddd 0 clk rst_n core_ok cmp_hi trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en done cal_err
+ sar_cal_dig

* load the outputs with their level shifters
XUP5 vdda vddd 0 trim5 up5 up5_n level_up
XUP4 vdda vddd 0 trim4 up4 up4_n level_up
XUP3 vdda vddd 0 trim3 up3 up3_n level_up
XUP2 vdda vddd 0 trim2 up2 up2_n level_up
XUP1 vdda vddd 0 trim1 up1 up1_n level_up
XUP0 vdda vddd 0 trim0 up0 up0_n level_up
XUPH vdda vddd 0 half_step uph uph_n level_up
XUPP vdda vddd 0 pad_en upp upp_n level_up
XUPC vdda vddd 0 cmp_en upc upc_n level_up

.control
set num_threads=1
save v(clk) v(rst_n) v(core_ok) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(half_step) v(pad_en) v(cmp_en) v(cal_err) v(vddd)
tran 10n 172u

echo "sar_cal_cosim: measuring"
let half = v(vddd)[0]/2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_release_again when v(rst_n)=$&half rise=2
meas tran t_done_again when v(done)=$&half rise=2

* count clock edges, which cross half of vddd 5 ns after each multiple of 5 us
let done_edges = floor((t_done + 1n - 5n)/5u) - floor((t_release - 5n)/5u)
let done_edges_again = floor((t_done_again + 1n - 5n)/5u) - floor((t_release_again - 5n)/5u)

* read the outputs before release, after the first decision, after done, after core_ok fell
* and qualified again, and after the second search
meas tran reset5 find v(trim5) at=60u
meas tran reset4 find v(trim4) at=60u
meas tran reset_pad find v(pad_en) at=60u
meas tran reset_cmp find v(cmp_en) at=60u
meas tran reset_half find v(half_step) at=60u
meas tran reset_done find v(done) at=60u
meas tran reset_err find v(cal_err) at=60u
meas tran first5 find v(trim5) at=72u
meas tran first4 find v(trim4) at=72u
meas tran first3 find v(trim3) at=72u
meas tran held5 find v(trim5) at=100u
meas tran held4 find v(trim4) at=100u
meas tran held3 find v(trim3) at=100u
meas tran held2 find v(trim2) at=100u
meas tran held1 find v(trim1) at=100u
meas tran held0 find v(trim0) at=100u
meas tran held_pad find v(pad_en) at=100u
meas tran held_cmp find v(cmp_en) at=100u
meas tran held_half find v(half_step) at=100u
meas tran held_done find v(done) at=100u
meas tran held_err find v(cal_err) at=100u
meas tran back5 find v(trim5) at=124u
meas tran back0 find v(trim0) at=124u
meas tran back_pad find v(pad_en) at=124u
meas tran back_half find v(half_step) at=124u
meas tran back_done find v(done) at=124u
meas tran back_err find v(cal_err) at=124u
meas tran end5 find v(trim5) at=170u
meas tran end4 find v(trim4) at=170u
meas tran end3 find v(trim3) at=170u
meas tran end2 find v(trim2) at=170u
meas tran end1 find v(trim1) at=170u
meas tran end0 find v(trim0) at=170u
meas tran end_pad find v(pad_en) at=170u
meas tran end_half find v(half_step) at=170u
meas tran end_done find v(done) at=170u
meas tran end_err find v(cal_err) at=170u

let reset_code = 2*(reset5 gt half) + (reset4 gt half)
let reset_flags = 16*(reset_pad gt half) + 8*(reset_cmp gt half) + 4*(reset_half gt half) + 2*(reset_done gt half)
let reset_flags = reset_flags + (reset_err gt half)
let first_code = 4*(first5 gt half) + 2*(first4 gt half) + (first3 gt half)
let code = 32*(held5 gt half) + 16*(held4 gt half) + 8*(held3 gt half) + 4*(held2 gt half) + 2*(held1 gt half) + (held0 gt half)
let held_flags = 16*(held_pad gt half) + 8*(held_cmp gt half) + 4*(held_half gt half) + 2*(held_done gt half)
let held_flags = held_flags + (held_err gt half)
let back_flags = 32*(back5 gt half) + 16*(back0 gt half) + 8*(back_pad gt half) + 4*(back_half gt half)
let back_flags = back_flags + 2*(back_done gt half) + (back_err gt half)
let end_code = 32*(end5 gt half) + 16*(end4 gt half) + 8*(end3 gt half) + 4*(end2 gt half) + 2*(end1 gt half) + (end0 gt half)
let end_flags = 8*(end_pad gt half) + 4*(end_half gt half) + 2*(end_done gt half) + (end_err gt half)

* expect 7 edges, code 38 (25 if the bit order is reversed) held through the fall of core_ok,
* cal_err low, then code 63 with cal_err set after the second release
let failures = (done_edges ne 7) + (reset_code ne 2) + (reset_flags ne 24) + (first_code ne 6)
let failures = failures + (code ne 38) + (held_flags ne 6) + (back_flags ne 38)
let failures = failures + (done_edges_again ne 7) + (end_code ne 63) + (end_flags ne 7)
echo "results"
print done_edges code reset_flags held_flags back_flags
print done_edges_again end_code end_flags
print failures
.endc

.end
