* The cells of bench line
* ztc_core, extracted by the project
* ztc_core
.subckt ztc_core vdda vss top
.ends
