* ZTC current core

.subckt ztc_core vdda vss top feed pg pcas vn iout pad cmpb
+ short5 short4 short3 short2 short1 short0 short_half
+ keep5 keep4 keep3 keep2 keep1 keep0 keep_half pad_en pad_en_n cmp_en cmp_en_n

* ZTC pair
* From the gm/ID tables, the hv NMOS at L 4 um crosses its ZTC at VGS 1.10 V
* and 12.6 uA per square (gm/ID 4.0). Source degeneration keeps the pair
* slope low, so the loop gain stays below one. MN_LO runs below its ZTC
* density and MN_HI above it, and their widths set the TC balance.
XMLO drain lo slo vss sg13_hv_nmos w=5.1u l=4u     $ 1.3 squares, runs below its ZTC density, positive TC
XRLO slo vss vss rppd w=1u l=189.23u                $ 49.2 kOhm, brings the pair's relative slope from 5 to about 2.5
XMHI drain hi shi vss sg13_hv_nmos w=0.91u l=4u     $ 0.23 squares, runs above its ZTC density, negative TC
XRHI shi vss vss rppd w=1u l=81.54u                 $ 21.2 kOhm, fitted with XRLO for the slope and the TC balance

* pair cascode
XMCAS pg vncas drain vss sg13_hv_nmos w=10u l=1u    $ 1 uA per square, gm/ID 10, VDSAT 0.18 V, holds the pair drain near 0.7 V against vdda

* divider
XRTOP top hi vss rppd w=1u l=197.23u                $ 51.3 kOhm, HI tap at 0.937 of V_TOP
XRHL hi lo vss rppd w=1u l=18.79u                   $ 4.9 kOhm, LO tap at 0.931
XRLF lo t6 vss rppd w=1u l=493.62u                  $ 129 kOhm, trim chain below it, window centred on the passives crossings, less the 0.18 kOhm that bits 0 to 3 add closed
XRFB fb vss vss rppd w=1u l=2360.6u                 $ 614 kOhm, FB tap at 0.75 with the chain at mid code

* trim chain
* Units are 1.3 kOhm (w 1 um, l 5.02 um). A high shortN shorts segment N.
* The spread of a closed switch against the rppd enters a step once for
* the LSB and 32 times for the MSB, so the switches of bits 0 to 3 share
* one size and about one on-resistance (79 Ohm at tt, 131 Ohm at ss, 2.7 V
* and -20 C), and bits 4 and 5 keep 2% of their segment at ss. The LSB
* switch then holds a tenth of its former channel charge. The units of
* bits 0 to 3 are longer, so each segment less its closed resistance
* stays binary at tt (2097 Ohm um of switch, 257 Ohm per um and 71 Ohm of
* heads per unit).
* Each switch has two half-size dummies, shorted and driven from the
* complement, one on each side. Without them the LSB switch edge threw
* about 1.7 pC onto the FB tap and the current fell to a third for 1 us.
* Fingers stay at 16.6 um or less, which halves the transistors that the
* extraction gives against 8.3 um fingers.
XR5A t6 t5a vss rppd w=1u l=5.02u
XR5B t5a t5b vss rppd w=1u l=5.02u
XR5C t5b t5c vss rppd w=1u l=5.02u
XR5D t5c t5d vss rppd w=1u l=5.02u
XR5E t5d t5e vss rppd w=1u l=5.02u
XR5F t5e t5f vss rppd w=1u l=5.02u
XR5G t5f t5g vss rppd w=1u l=5.02u
XR5H t5g t5h vss rppd w=1u l=5.02u
XR5I t5h t5i vss rppd w=1u l=5.02u
XR5J t5i t5j vss rppd w=1u l=5.02u
XR5K t5j t5k vss rppd w=1u l=5.02u
XR5L t5k t5l vss rppd w=1u l=5.02u
XR5M t5l t5m vss rppd w=1u l=5.02u
XR5N t5m t5n vss rppd w=1u l=5.02u
XR5O t5n t5o vss rppd w=1u l=5.02u
XR5P t5o t5 vss rppd w=1u l=5.02u
XMS5 t6 short5 t5 vss sg13_hv_nmos w=8.28u l=0.45u ng=1         $ 2% of 16 units at ss
XMD5A t6 keep5 t6 vss sg13_hv_nmos w=4.14u l=0.45u ng=1
XMD5B t5 keep5 t5 vss sg13_hv_nmos w=4.14u l=0.45u ng=1

XR4A t5 t4a vss rppd w=1u l=5.02u
XR4B t4a t4b vss rppd w=1u l=5.02u
XR4C t4b t4c vss rppd w=1u l=5.02u
XR4D t4c t4d vss rppd w=1u l=5.02u
XR4E t4d t4e vss rppd w=1u l=5.02u
XR4F t4e t4f vss rppd w=1u l=5.02u
XR4G t4f t4g vss rppd w=1u l=5.02u
XR4H t4g t4 vss rppd w=1u l=5.02u
XMS4 t5 short4 t4 vss sg13_hv_nmos w=16.6u l=0.45u ng=1         $ 2% of 8 units at ss
XMD4A t5 keep4 t5 vss sg13_hv_nmos w=8.28u l=0.45u ng=1
XMD4B t4 keep4 t4 vss sg13_hv_nmos w=8.28u l=0.45u ng=1

XR3A t4 t3a vss rppd w=1u l=5.035u
XR3B t3a t3b vss rppd w=1u l=5.035u
XR3C t3b t3c vss rppd w=1u l=5.035u
XR3D t3c t3 vss rppd w=1u l=5.035u                 $ 0.3% longer, 77 Ohm closed at tt
XMS3 t4 short3 t3 vss sg13_hv_nmos w=26.5u l=0.45u ng=2         $ 2.5% of its segment at ss
XMD3A t4 keep3 t4 vss sg13_hv_nmos w=13.25u l=0.45u ng=1
XMD3B t3 keep3 t3 vss sg13_hv_nmos w=13.25u l=0.45u ng=1

XR2A t3 t2a vss rppd w=1u l=5.11u
XR2B t2a t2 vss rppd w=1u l=5.11u                   $ 1.8% longer, 76 Ohm closed at tt
XMS2 t3 short2 t2 vss sg13_hv_nmos w=26.5u l=0.45u ng=2         $ 5% of its segment at ss
XMD2A t3 keep2 t3 vss sg13_hv_nmos w=13.25u l=0.45u ng=1
XMD2B t2 keep2 t2 vss sg13_hv_nmos w=13.25u l=0.45u ng=1

XR1A t2 t1 vss rppd w=1u l=5.25u                    $ 4.6% longer, 74 Ohm closed at tt
XMS1 t2 short1 t1 vss sg13_hv_nmos w=26.5u l=0.45u ng=2         $ 10% of its segment at ss
XMD1A t2 keep1 t2 vss sg13_hv_nmos w=13.25u l=0.45u ng=1
XMD1B t1 keep1 t1 vss sg13_hv_nmos w=13.25u l=0.45u ng=1

XR0A t1 t0 vss rppd w=1u l=5.51u
XR0B t1 t0 vss rppd w=1u l=5.51u                    $ 9.8% longer, 71 Ohm closed at tt
XMS0 t1 short0 t0 vss sg13_hv_nmos w=26.5u l=0.45u ng=2         $ 20% of its segment at ss
XMD0A t1 keep0 t1 vss sg13_hv_nmos w=13.25u l=0.45u ng=1
XMD0B t0 keep0 t0 vss sg13_hv_nmos w=13.25u l=0.45u ng=1

* half step, shorted during calibration
XRHA t0 fb vss rppd w=1u l=5.02u
XRHB t0 fb vss rppd w=1u l=5.02u
XRHC t0 fb vss rppd w=1u l=5.02u
XRHD t0 fb vss rppd w=1u l=5.02u
XMSH t0 short_half fb vss sg13_hv_nmos w=66.2u l=0.45u ng=4   $ only closed while the comparator runs
XMDHA t0 keep_half t0 vss sg13_hv_nmos w=33.1u l=0.45u ng=2
XMDHB fb keep_half fb vss sg13_hv_nmos w=33.1u l=0.45u ng=2

* feedback device
* It takes most of the feed, so the divider current grows faster than the
* pair current and the wanted crossing is stable.
XMFB top fb vss vss sg13_hv_nmos w=1.67u l=2u       $ ZTC at L 2 um is 1.09 V and 11.7 uA per square, so 0.84 squares at 1.05 V carry 8 uA near ZTC

* speed-up capacitor
* The trim switches and their dummies load the FB tap behind 110 kOhm, so
* the tap lags V_TOP and MN_FB stops taking its share at high frequency.
* This capacitor holds the tap ratio there. It is sized for the 26.5 um
* switches of bits 0 to 3. The 4 pF that matched the former wide switches
* overcompensates them, and the pad then settles slowly at slow_cold.
XCFF top fb cap_cmim w=41u l=41u                    $ 2.5 pF

* mirror gate hold
* A fast fall of vdda leaves the mirror gate behind by the share of its
* capacitance that goes to vss (about 190 fF of 6.5 pF, mostly wiring and
* MN_CAS), and every copy loses current for a few hundred ns. This
* capacitor is drawn over the mirror rows.
XCPG pg vdda cap_cmim w=123u l=32u                  $ 6 pF, holds the gate to vdda within about 0.7 mV in a 100 mV step

* PMOS mirror, master
* Every copy has the same pair of sizes, so copies match as repeated units.
XMPM pm pg vdda vdda sg13_hv_pmos w=40u l=4u         $ 1 uA per square, gm/ID 7, VSG 0.92 V, VDSAT 0.2 V, large area for 0.36% sigma between copies
XMPMC pg pcas pm vdda sg13_hv_pmos w=40u l=1u        $ 0.25 uA per square at L 1 um, gm/ID 9, VDSAT 0.17 V

* divider feed
* feed and top are joined in the analog top, so a bench can break the loop
* at the feed copy's high-impedance output.
XMPF pf pg vdda vdda sg13_hv_pmos w=40u l=4u
XMPFC feed pcas pf vdda sg13_hv_pmos w=40u l=1u

* output copy
XMPO po pg vdda vdda sg13_hv_pmos w=40u l=4u
XMPOC iout pcas po vdda sg13_hv_pmos w=40u l=1u

* pad copy, switched at its cascode gate
XMPP pp pg vdda vdda sg13_hv_pmos w=40u l=4u
XMPPC pad padcas pp vdda sg13_hv_pmos w=40u l=1u
XMPPS padcas pad_en_n pcas vdda sg13_hv_pmos w=1u l=0.45u    $ passes pcas while pad_en is high
XMPPU padcas pad_en vdda vdda sg13_hv_pmos w=1u l=0.45u      $ parks the cascode off

* comparator bias, 2 uA, switched the same way
XMPB pb pg vdda vdda sg13_hv_pmos w=8u l=4u                  $ one fifth of a unit
XMPBC cmpb cmpcas pb vdda sg13_hv_pmos w=8u l=1u             $ same density as the unit cascode
XMPBS cmpcas cmp_en_n pcas vdda sg13_hv_pmos w=1u l=0.45u    $ as XMPPS
XMPBU cmpcas cmp_en vdda vdda sg13_hv_pmos w=1u l=0.45u      $ as XMPPU

* NMOS bias stack, 1 uA
XMPN pn pg vdda vdda sg13_hv_pmos w=4u l=4u                  $ one tenth of a unit
XMPNC vncas pcas pn vdda sg13_hv_pmos w=4u l=1u              $ same density as the unit cascode
XMNB2 vncas vncas vn vss sg13_hv_nmos w=4u l=4u              $ 1 uA per square, gm/ID 11, 0.71 V, stacked for MN_CAS
XMNB1 vn vn vss vss sg13_hv_nmos w=4u l=4u                   $ NMOS mirror master, same density

* PMOS cascode bias
XMPCD pcas pcas vdda vdda sg13_hv_pmos w=4u l=20u            $ 5 uA per square, gm/ID below 4, VSG 1.27 V, leaves 0.35 V across the mirror
XMNCD pcas vn vss vss sg13_hv_nmos w=4u l=4u                 $ copy of the 1 uA master

.ends ztc_core
