* mektrimbias start-up

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* supply ramps in 10 us
VA vdda 0 pwl(0 0 10u {vdd})

* reset state, code 100000 with the pad copy and comparator bias on
* The switch gates follow vdda as the level shifters' outputs would.
ESHORT shorted 0 vdda 0 1
VOPEN open 0 0

XCORE vdda 0 top top pg pcas vn iout pad cmpb
+ open shorted shorted shorted shorted shorted shorted
+ shorted open open open open open open
+ shorted open shorted open ztc_core
XSTART vdda 0 top pg pcas vn core_ok_a startup

* loads
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
CLINE iout 0 2p
RPAD pad 0 100k
CPAD pad 0 5p
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

* guesses for the operating point after the transient, fitted to the
* three corners' transients
.nodeset v(top)={1.40+0.08*(3.3-vdd)} v(pg)={vdd-0.917-0.14*(3.3-vdd)} v(pcas)={vdd-1.286-0.07*(3.3-vdd)}
+ v(xcore.drain)={0.71+0.13*(3.3-vdd)} v(vn)={0.71+0.13*(3.3-vdd)} v(xcore.vncas)={1.62+0.3*(3.3-vdd)}
+ v(xcore.fb)={1.047+0.066*(3.3-vdd)} v(xstart.kick)=0 v(xstart.kick_n)={vdd}
+ v(xstart.low)={0.49+0.15*(3.3-vdd)} v(xstart.sense)={0.49+0.15*(3.3-vdd)} v(xstart.vok)={vdd} v(xstart.ok_n)=0 v(core_ok_a)={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* power up
save v(top) i(VIOUT) v(xstart.kick) v(vdda)
tran 20n 100u
wrdata startup_tran.txt v(top) i(VIOUT) v(xstart.kick) v(vdda)

* the wanted point of this sample at the same code, supply held
let supply = v(vdda)[length(v(vdda))-1]
set vsupply = "$&supply"
alter @VA[pwl] = [ 0 $vsupply 1 $vsupply ]
* Newton from the guesses above needs more than the default 100 iterations
* in some samples.
option itl1=1000
echo "startup: wanted point"
op
let wanted = i(VIOUT)
let wanted_top = v(top)
echo "wanted_iout wanted_top" > startup_op.txt
echo "$&wanted $&wanted_top" >> startup_op.txt
.endc

.end
