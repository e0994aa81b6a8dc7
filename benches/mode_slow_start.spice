* mektrimbias core_ok on a 10 ms supply ramp

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/mektrimbias.spice

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies, vdda ramps in 10 ms
VA vdda 0 pwl(0 0 10m {vdd})
VD vddd 0 {vddd}
VHIGH high 0 {vddd}

* reset state of sar_cal, code 100000 with the pad copy and comparator on
RT5 high trim5 2k
RT4 0 trim4 2k
RT3 0 trim3 2k
RT2 0 trim2 2k
RT1 0 trim1 2k
RT0 0 trim0 2k
RTH 0 half_step 2k
RTP high pad_en 2k
RTC high cmp_en 2k

* reference
VREF ref_src 0 1.0
RREF ref_src vref 1k

XDUT vdda vddd 0 iout pad vref trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en cmp_hi core_ok
+ mektrimbias

* off-chip resistor and pad
RPAD pad 0 100k
CPAD pad 0 5p

* column bias diode and line
CLINE iout 0 2p
XMLOAD iout iout 0 0 sg13_hv_nmos w=2u l=2u

* start-up block alone for its threshold, V_TOP swept at the full supply
VA_K vdda_k 0 {vdd}
XKICK vdda_k 0 top_k pg_k pcas_k vn_k core_ok_k startup
VTOP_K top_k 0 0
VPG_K pg_k 0 {vdd-0.9}
VPCAS_K pcas_k 0 {vdd-1.3}
VVN_K vn_k 0 0.7

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* start-up threshold
dc VTOP_K 0.4 2.0 1m
wrdata kick_sweep.txt v(xkick.kick) v(vdda_k)

* ramp
* The step is held to 0.5 us, because near 0.8 V of a slow supply the core
* stops ngspice with 'timestep too small' when the step may grow freely.
save v(vdda) v(vddd) v(core_ok) v(xdut.top) v(xdut.xstart.kick)
tran 5u 10.2m 0 0.5u
wrdata mode.txt v(vdda) v(vddd) v(core_ok) v(xdut.top) v(xdut.xstart.kick)
.endc

.end
