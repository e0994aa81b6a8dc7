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

* vdda sense, ground-referred
* XMOT pulls vlow down once the mirror gate, one mirror VSG below vdda,
* passes its own gate drop at the 0.2 uA copy. Both drops follow the core
* current and no divider tap, so the trim code moves the trip point only
* through the current, by about 0.2 V from code 0 to 63. The sense bench
* finds the trip, vdda falling and rising at codes 0 and 63, at 2.35 to
* 2.55 V at ss and -20 C, 2.21 to 2.43 V at tt and 2.07 to 2.30 V at ff
* and 85 C (CI run of commit 8a66d3d), where the core is still within 1%
* of its current at 2.7 V.
XMOT vlow pg vlow_s vss sg13_hv_nmos w=0.3u l=34u     $ VGS 1.35 to 1.45 V at 0.2 uA at tt, the rest of the trip point
XMOK vlow_s vn vss vss sg13_hv_nmos w=4u l=4u         $ 1 uA when the core runs, five times the load, so its drop stays small
XMUP vlow pg vdda vdda sg13_hv_pmos w=0.8u l=4u       $ 0.2 uA copy of the mirror, 0.02 of a unit

* hold vlow high while the core is off
* Without core current XMOK is off and vlow would float. The leakage of
* this wide off device then outweighs that of XMOK and XMUP.
XMUD vlow vdda vdda vdda sg13_hv_pmos w=4u l=0.45u     $ wide and short for leakage, its gate on vdda keeps it off

* vok = not vlow
* vlow goes low only with core current and with vdda above about 2.1 V,
* where the kick inverters work. Below that the kick can read off while
* V_TOP is still near 0 V, and vok keeps core_ok_a low all the same.
XMVP vok vlow vdda vdda sg13_hv_pmos w=0.5u l=2u      $ long, vlow passes its threshold slowly
XMVN vok vlow vss vss sg13_hv_nmos w=0.5u l=2u

* core_ok_a = vok and not kick and steady
* Long devices keep the crowbar current small while vok passes its threshold.
XMAP1 ok_n vok vdda vdda sg13_hv_pmos w=0.5u l=2u
XMAP2 ok_n kick_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMAP3 ok_n steady vdda vdda sg13_hv_pmos w=0.5u l=2u
XMAN1 ok_n vok nand vss sg13_hv_nmos w=0.5u l=2u
XMAN2 nand kick_n nand2 vss sg13_hv_nmos w=0.5u l=2u
XMAN3 nand2 steady vss vss sg13_hv_nmos w=0.5u l=2u
XMOP core_ok_a ok_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMON core_ok_a ok_n vss vss sg13_hv_nmos w=0.5u l=2u

* supply slew sense
* The trim switch gates follow vdda, and their channels couple a slew of
* vdda onto the FB tap, so the pad copy reads several percent off for a
* few microseconds after an in-range step, about 0.028% for each mV/us of
* slew at tt (the supply rejection at 100 kHz, 17.3 %/V, over 2 pi times
* 100 kHz). A slew above about 20 mV/us in either direction pulls
* core_ok_a low, so sar_cal abandons an armed search, and the hold keeps
* it low after the slew ends: core_ok rises 6.0 to 7.5 us after a 10 us
* power-up ramp (startup bench, three corners) and 4.1 to 5.0 us after a
* 100 us one (mode_fast_ramp, tt and slow_cold), at commit 091db14. A
* slower slew moves the current by less than about 0.6%. The capacitor
* current adds to a 150 nA rest current in one diode, and two copies of
* that current are held against 250 nA and 50 nA.
XCWS vdda sense_d cap_cmim w=57.9u l=57.9u                 $ 5 pF, 100 nA at 20 mV/us
XMWB sense_d pg vdda vdda sg13_hv_pmos w=0.6u l=4u         $ 150 nA rest current
XMWD sense_d sense_d vss vss sg13_hv_nmos w=1u l=4u          $ the diode, long so the copies match at 100 nA
XMWR rising_n sense_d vss vss sg13_hv_nmos w=1u l=4u          $ one-to-one copy of the diode
XMWRL rising_n pg vdda vdda sg13_hv_pmos w=1u l=4u         $ 250 nA, low on a rise
XMWF falling sense_d vss vss sg13_hv_nmos w=1u l=4u           $ one-to-one copy of the diode
XMWFL falling pg vdda vdda sg13_hv_pmos w=0.4u l=8u      $ 50 nA, high on a fall

* slewing = not rising_n or falling
* The gates are long, as in core_ok_a's gate, so their crowbar current
* stays small while the slow inputs pass their thresholds.
XMFIP falling_n falling vdda vdda sg13_hv_pmos w=0.5u l=2u
XMFIN falling_n falling vss vss sg13_hv_nmos w=0.5u l=2u
XMSLP1 slewing rising_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMSLP2 slewing falling_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMSLN1 slewing rising_n slew_s vss sg13_hv_nmos w=0.5u l=2u
XMSLN2 slew_s falling_n vss vss sg13_hv_nmos w=0.5u l=2u

* hold the slew
* The 2 pF charges through XMHC, about 2 MOhm at tt, so hold passes the
* inverter's threshold some microseconds after the slew ends; the times
* above are measured. The hold inverters are long like the gates above.
XMHD hold slewing vss vss sg13_hv_nmos w=0.5u l=8u         $ empties the capacitor in about 0.3 us
XMHC hold vss vdda vdda sg13_hv_pmos w=0.3u l=30u          $ about 2 MOhm, a resistor rather than a mirror copy, so Newton finds the node at once
XCHD hold vss cap_cmim w=36.7u l=36.7u                     $ 2 pF, the hold time with XMHC
XMHIP hold_n hold vdda vdda sg13_hv_pmos w=0.5u l=2u
XMHIN hold_n hold vss vss sg13_hv_nmos w=0.5u l=2u
XMSTP steady hold_n vdda vdda sg13_hv_pmos w=0.5u l=2u
XMSTN steady hold_n vss vss sg13_hv_nmos w=0.5u l=2u

* wire loads
XCLW low vss cparasitic c=10f
XCKK kick vss cparasitic c=10f
XCOK core_ok_a vss cparasitic c=20f

.ends startup
