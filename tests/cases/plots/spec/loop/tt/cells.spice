* The cells of bench loop
* ztc_core, extracted by the project
* ztc_core
.subckt ztc_core vdda vss top
.ends
