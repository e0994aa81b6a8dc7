* Start-up and core_ok

.subckt startup vdda vss top pg pcas vn core_ok_a

* weak pull-up on the sense node
* Three long devices in series give 0.17 uA at ss and -20 C, 0.25 uA at tt
* and 0.27 uA at ff and 85 C, which flows for good once the core runs and
* the sense device holds the node low.
XMPU1 pu1 vss vdda vdda sg13_hv_pmos w=0.3u l=40u     $ 120 um of gate in all keeps the current well under 1 uA
XMPU2 pu2 vss pu1 vdda sg13_hv_pmos w=0.3u l=40u
XMPU3 low vss pu2 vdda sg13_hv_pmos w=0.3u l=40u
XCUP vdda low cap_cmim w=6u l=6u                      $ 54 fF, lifts the node with a fast ramp while the pull-up is weak

* V_TOP sense
* Two gate drops in weak inversion at 0.2 uA put the threshold at 1.32 V at
* ss and -20 C, 1.1 V at tt and 0.82 V at ff and 85 C. That lies between
* the lower crossing and the wanted point at every corner and code.
XMSN low top sense vss sg13_hv_nmos w=60u l=1u ng=6
XMSD sense sense vss vss sg13_hv_nmos w=60u l=1u ng=6

* square up the sense node
* Its low level is a gate drop above vss, so the first inverter has a long
* NMOS that stays in weak inversion there and a strong PMOS.
XMIP kick_n low vdda vdda sg13_hv_pmos w=1u l=1u
XMIN kick_n low vss vss sg13_hv_nmos w=0.3u l=8u
XMKP kick kick_n vdda vdda sg13_hv_pmos w=0.5u l=2u   $ drives two small gates, long for little crowbar current
XMKN kick kick_n vss vss sg13_hv_nmos w=0.5u l=2u

* kick the mirror and its cascode gates down
* The cascode bias comes from the mirror itself, so pcas must be pulled
* as well, or the copies stay off at ss and -20 C.
XMKK pg kick vss vss sg13_hv_nmos w=0.5u l=2u         $ limits the kick to tens of uA
XMKC pcas kick vss vss sg13_hv_nmos w=0.5u l=2u

* vdda sense against a core copy
* The PMOS sees vdda less V_TOP, so vok rises once vdda exceeds V_TOP by
* its VSG at 0.35 uA. That puts the threshold at 2.47 V at tt, 2.59 V at
* ss and -20 C and 2.33 V at ff and 85 C, which keeps 110 mV below the
* lowest supply at the slow corner.
XMVP vok top vdda vdda sg13_hv_pmos w=1u l=7u         $ long, so its VSG at 0.35 uA sets the threshold
XMVN vok vn vss vss sg13_hv_nmos w=1.4u l=4u          $ 0.35 of the 1 uA bias master

* core_ok_a = vok and not kick
* Long devices keep the crowbar current small while vok passes its threshold.
XMAP1 ok_n vok vdda vdda sg13_hv_pmos w=0.5u l=2u
XMAP2 ok_n kick_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMAN1 ok_n vok nand vss sg13_hv_nmos w=0.5u l=2u
XMAN2 nand kick_n vss vss sg13_hv_nmos w=0.5u l=2u
XMOP core_ok_a ok_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMON core_ok_a ok_n vss vss sg13_hv_nmos w=0.5u l=2u

* wire loads
XCLW low vss cparasitic c=10f
XCKK kick vss cparasitic c=10f
XCOK core_ok_a vss cparasitic c=20f

.ends startup
