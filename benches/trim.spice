* mektrimbias trim codes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ztc_core.spice
.include $ROOT/spice/startup.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* supply, switch gates and the held state
* The half-step segment is inserted and the pad copy and comparator bias
* are off, as after done.
VA vdda 0 {vdd}
VS5 short5 0 0
VS4 short4 0 0
VS3 short3 0 0
VS2 short2 0 0
VS1 short1 0 0
VS0 short0 0 0
VOPEN open 0 0
VSHUT shut 0 {vdd}

XCORE vdda 0 top top pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 open open shut open shut ztc_core
XSTART vdda 0 top pg pcas vn core_ok_a startup

* loads
VIOUT iout iout_load 0
XMLOAD iout_load iout_load 0 0 sg13_hv_nmos w=2u l=2u
RPAD pad 0 100k
XMBIAS cmpb cmpb 0 0 sg13_hv_nmos w=2u l=2u

.nodeset v(top)=1.4 v(pg)={vdd-0.92} v(pcas)={vdd-1.28} v(xcore.drain)=0.7 v(vn)=0.71
+ v(xcore.vncas)=1.45 v(xcore.lo)=1.3 v(xcore.hi)=1.31 v(xcore.fb)=1.05 v(xstart.kick)=0 v(xstart.kick_n)={vdd}

.control
set num_threads=1
op
let supply = v(vdda)
set vsupply = "$&supply"
echo "code iout top" > trim_codes.txt

* every code from 0 to 63
* Vectors live in the plot of their op, so the loop runs on variables.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let gate5 = $vsupply*(1 - (floor($code/32) - 2*floor($code/64)))
  let gate4 = $vsupply*(1 - (floor($code/16) - 2*floor($code/32)))
  let gate3 = $vsupply*(1 - (floor($code/8) - 2*floor($code/16)))
  let gate2 = $vsupply*(1 - (floor($code/4) - 2*floor($code/8)))
  let gate1 = $vsupply*(1 - (floor($code/2) - 2*floor($code/4)))
  let gate0 = $vsupply*(1 - ($code - 2*floor($code/2)))
  alter VS5 dc = $&gate5
  alter VS4 dc = $&gate4
  alter VS3 dc = $&gate3
  alter VS2 dc = $&gate2
  alter VS1 dc = $&gate1
  alter VS0 dc = $&gate0
  op
  let current = i(VIOUT)
  let vtop = v(top)
  echo "$code $&current $&vtop" >> trim_codes.txt
end
.endc

.end
