* mektrimbias vdda sense at codes 0 and 63

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/mektrimbias.spice

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

* supplies
* vdda comes up to the corner's supply, falls to 2.0 V and comes back at
* 1 mV/us, so core_ok follows vdda within a millivolt.
.param slope_time={(vdd-2.0)*1m}
.csparam slope_time={slope_time}
VA vdda 0 pwl(0 0 20u {vdd} 100u {vdd} {100u+slope_time} 2.0 {100u+2*slope_time} {vdd})
VD vddd 0 {vddd}
VHIGH high 0 {vddd}

* code 0 held, as sar_cal leaves it after done
RLO5 0 lo_trim5 2k
RLO4 0 lo_trim4 2k
RLO3 0 lo_trim3 2k
RLO2 0 lo_trim2 2k
RLO1 0 lo_trim1 2k
RLO0 0 lo_trim0 2k
RLOH high lo_half 2k
RLOP 0 lo_pad_en 2k
RLOC 0 lo_cmp_en 2k
XLO vdda vddd 0 lo_iout lo_pad vref lo_trim5 lo_trim4 lo_trim3 lo_trim2 lo_trim1 lo_trim0
+ lo_half lo_pad_en lo_cmp_en lo_cmp_hi lo_core_ok mektrimbias

* code 63 held
RHI5 high hi_trim5 2k
RHI4 high hi_trim4 2k
RHI3 high hi_trim3 2k
RHI2 high hi_trim2 2k
RHI1 high hi_trim1 2k
RHI0 high hi_trim0 2k
RHIH high hi_half 2k
RHIP 0 hi_pad_en 2k
RHIC 0 hi_cmp_en 2k
XHI vdda vddd 0 hi_iout hi_pad vref hi_trim5 hi_trim4 hi_trim3 hi_trim2 hi_trim1 hi_trim0
+ hi_half hi_pad_en hi_cmp_en hi_cmp_hi hi_core_ok mektrimbias

* reference
VREF ref_src 0 1.0
RREF ref_src vref 1k

* loads of both copies
RLOPAD lo_pad 0 100k
CLOPAD lo_pad 0 5p
CLOLINE lo_iout 0 2p
XMLOLOAD lo_iout lo_iout 0 0 sg13_hv_nmos w=2u l=2u
RHIPAD hi_pad 0 100k
CHIPAD hi_pad 0 5p
CHILINE hi_iout 0 2p
XMHILOAD hi_iout hi_iout 0 0 sg13_hv_nmos w=2u l=2u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) v(vddd) v(lo_core_ok) v(hi_core_ok)
* The step is held to 1 us, because on slow supply ramps the core stops
* ngspice with 'timestep too small' when the step may grow freely.
let stop_time = 100u + 2 * slope_time
tran 1u $&stop_time 0 1u
wrdata sense.txt v(vdda) v(vddd) v(lo_core_ok) v(hi_core_ok)
.endc

.end
