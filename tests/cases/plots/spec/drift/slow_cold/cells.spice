* The cells of bench drift
* ztc_core
.subckt ztc_core vdda vss top
.ends
