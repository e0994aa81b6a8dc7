* vdda to vddd level shifter

.subckt level_down vdda vddd vss in out

* sense vdda on the vddd side
XMPS lost vdda vddd vddd sg13_hv_pmos w=0.5u l=0.45u  $ minimum device, only drives two gates
XMNS lost vdda vss vss sg13_hv_nmos w=0.5u l=2u       $ long, limits the crowbar current while vdda ramps

* hold in low while vdda is absent, so the input stage never floats
XMNK in lost vss vss sg13_hv_nmos w=0.3u l=2u         $ weak, only fights leakage of the unpowered driver

* input stage, thick oxide on vddd
XMPI a in vddd vddd sg13_hv_pmos w=2u l=0.45u        $ VSG only vddd, near VT at ss -20 C, so wide
XMNI a in vss vss sg13_hv_nmos w=0.5u l=0.45u        $ VGS up to vdda, minimum width is plenty

* out = in and vdda present, thin oxide sees vddd at most
XMPN1 mid a vddd vddd sg13_lv_pmos w=1u l=0.13u      $ series pair, twice the NMOS width
XMPN2 out lost mid vddd sg13_lv_pmos w=1u l=0.13u
XMNN1 out a vss vss sg13_lv_nmos w=0.5u l=0.13u       $ 30 fF load in a few ns
XMNN2 out lost vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends level_down
