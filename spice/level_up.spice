* vddd to vdda level shifter

.subckt level_up vdda vddd vss in out out_n

* complement on vddd
XMPI in_n in vddd vddd sg13_lv_pmos w=1u l=0.13u     $ drives one hv gate, a few fF
XMNI in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs
XMN1 held_n in vss vss sg13_hv_nmos w=4u l=0.45u     $ VGS only vddd at 1.08 V, must beat the PMOS at VSG 3.6 V
XMN2 held in_n vss vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled pull-ups
XMP1 held_n held vdda vdda sg13_hv_pmos w=0.5u l=1u   $ long and narrow so the weak NMOS wins the fight
XMP2 held held_n vdda vdda sg13_hv_pmos w=0.5u l=1u

* split one latch node into two phases
* The latch's two nodes cross tens of ns apart, because one is pulled
* down hard and the other pulled up weakly. A trim switch and its dummies
* then move apart and the switch's channel charge knocks the divider. Both
* phases are taken from held alone, so they differ by one small inverter.
XMA1P phase_a held vdda vdda sg13_hv_pmos w=1u l=0.45u  $ minimum devices, each drives one driver gate
XMA1N phase_a held vss vss sg13_hv_nmos w=0.5u l=0.45u
XMA2P phase_b phase_a vdda vdda sg13_hv_pmos w=1u l=0.45u
XMA2N phase_b phase_a vss vss sg13_hv_nmos w=0.5u l=0.45u

* output drivers with resistive edges
* Each gate is charged through the same rppd resistor, so rising and
* falling edges are equal RC curves at every corner and the charges of a
* switch and its dummies, of equal gate area, cancel through the edge.
XMOP drive phase_a vdda vdda sg13_hv_pmos w=4u l=0.45u    $ 2 kOhm or less at 2.7 V, small against the resistor
XMON drive phase_a vss vss sg13_hv_nmos w=2u l=0.45u
XMOPN drive_n phase_b vdda vdda sg13_hv_pmos w=4u l=0.45u
XMONN drive_n phase_b vss vss sg13_hv_nmos w=2u l=0.45u
XRO drive out vss rppd w=0.5u l=192u                      $ 100 kOhm, about 35 ns on the largest switch gate
XRON drive_n out_n vss rppd w=0.5u l=192u

.ends level_up
