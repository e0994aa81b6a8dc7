* mektrimbias calibration on a 100 us supply ramp

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/mektrimbias.spice
.include $ROOT/spice/sar_cal_dig.inc

.param vdd=3.3 vddd=1.2
* A tighter charge tolerance than the default 1e-14 C keeps the trim edges
* from stopping the run with 'timestep too small' at ff and 85 C.
.option method=gear reltol=1e-4 chgtol=1e-16

* supplies, vdda ramps in 100 us
VA vdda 0 pwl(0 0 100u {vdd})
VD vddd 0 {vddd}

* clock, rising edges at multiples of 5 us
VCLK clk_src 0 pulse(0 {vddd} 0 10n 10n 2.49u 5u)
RCLK clk_src clk 1k

* release 10 us after vdda stops rising, the least time of the port rules
* A ramp of 33 mV/us trips the supply slew sense, which holds core_ok low
* after this ramp ends: core_ok_rise_us, printed by this deck, read 4.1 us
* at tt and 5.0 us at slow_cold at commit 091db14. At slow_cold core_ok
* thus rises just after the edge at 105 us, and the search takes edges 3
* to 8 after the release. At slow_cold the ramp ends at 2.7 V.
.param release={100u+10u}
VRST rst_src 0 pwl(0 0 {release-5n} 0 {release+5n} {vddd})
RRST rst_src rst_n 1k

* reference
VREF ref_src 0 1.0
RREF ref_src vref 1k

XDUT vdda vddd 0 iout pad vref trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en cmp_hi core_ok
+ mektrimbias
XLOGIC vddd 0 clk rst_n core_ok cmp_hi trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en done cal_err
+ sar_cal_dig

* off-chip resistor and pad
RPAD pad 0 100k
CPAD pad 0 5p

* column bias diode and line
CLINE iout 0 2p
VIOUT iout diode 0
XMLOAD diode diode 0 0 sg13_hv_nmos w=2u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(clk) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd) i(VIOUT) v(core_ok)
tran 20n 180u
wrdata mode.txt v(clk) v(rst_n) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd) i(VIOUT) v(core_ok)
.endc

.end
