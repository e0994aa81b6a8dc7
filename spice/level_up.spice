* vddd to vdda level shifter

.subckt level_up vdda vddd vss in out out_n

* complement on vddd
XMPI in_n in vddd vddd sg13_lv_pmos w=1u l=0.13u     $ drives one hv gate, a few fF
XMNI in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs
XMN1 out_n in vss vss sg13_hv_nmos w=4u l=0.45u      $ VGS only vddd at 1.08 V, must beat the PMOS at VSG 3.6 V
XMN2 out in_n vss vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled pull-ups
XMP1 out_n out vdda vdda sg13_hv_pmos w=0.5u l=1u     $ long and narrow so the weak NMOS wins the fight
XMP2 out out_n vdda vdda sg13_hv_pmos w=0.5u l=1u

.ends level_up
