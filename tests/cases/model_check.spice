* mektrimbias output current model, known answers

.model check_card mektrimbias_iout i_mid=10e-6 code_mid=32 step=0.01 step_curvature=0
+ temp_ref=27 tc1=0 tc2=0 tc1_per_code=0 tc2_per_code=0
+ vdd_ref=3.3 line=0.001 vdd_low=2.7 low_rise=0.01 vdd_pole=1.9
+ vsat=0.1 vdd_collapse=2.0 collapse_width=0.02

* each case has its own supply, output voltage and sense source

* no supply
VDD_OFF vdd_off 0 0
VOUT_OFF out_off 0 0
VS_OFF iout_off out_off 0
N_OFF vdd_off 0 iout_off check_card code=32

* supply below the pole
VDD_BELOW vdd_below 0 1.5
VOUT_BELOW out_below 0 0
VS_BELOW iout_below out_below 0
N_BELOW vdd_below 0 iout_below check_card code=32

* supply at the pole
VDD_POLE vdd_pole 0 1.9
VOUT_POLE out_pole 0 1.0
VS_POLE iout_pole out_pole 0
N_POLE vdd_pole 0 iout_pole check_card code=32

* supply at the collapse
VDD_GATE vdd_gate 0 2.0
VOUT_GATE out_gate 0 1.0
VS_GATE iout_gate out_gate 0
N_GATE vdd_gate 0 iout_gate check_card code=32

* supply halfway through the gate
VDD_HALF vdd_half 0 2.01
VOUT_HALF out_half 0 1.0
VS_HALF iout_half out_half 0
N_HALF vdd_half 0 iout_half check_card code=32

* supply below the lowest specified one
VDD_SAG vdd_sag 0 2.3
VOUT_SAG out_sag 0 1.0
VS_SAG iout_sag out_sag 0
N_SAG vdd_sag 0 iout_sag check_card code=32

* supply near the collapse
VDD_STEEP vdd_steep 0 2.1
VOUT_STEEP out_steep 0 1.0
VS_STEEP iout_steep out_steep 0
N_STEEP vdd_steep 0 iout_steep check_card code=32

* normal operating point
VDD_FULL vdd_full 0 3.3
VOUT_FULL out_full 0 1.0
VS_FULL iout_full out_full 0
N_FULL vdd_full 0 iout_full check_card code=32

* lowest supply, one code up
VDD_LOW vdd_low 0 2.7
VOUT_LOW out_low 0 1.0
VS_LOW iout_low out_low 0
N_LOW vdd_low 0 iout_low check_card code=33

* iout one saturation voltage below vdda
VDD_KNEE vdd_knee 0 3.3
VOUT_KNEE out_knee 0 3.2
VS_KNEE iout_knee out_knee 0
N_KNEE vdd_knee 0 iout_knee check_card code=32

* iout at vdda
VDD_TOP vdd_top 0 3.3
VOUT_TOP out_top 0 3.3
VS_TOP iout_top out_top 0
N_TOP vdd_top 0 iout_top check_card code=32

* iout above vdda
VDD_ABOVE vdd_above 0 3.3
VOUT_ABOVE out_above 0 3.5
VS_ABOVE iout_above out_above 0
N_ABOVE vdd_above 0 iout_above check_card code=32

.control
pre_osdi build/mektrimbias_iout.osdi
set num_threads=1
op
foreach case off below pole gate half sag steep full low knee top above
  let result = i(vs_$case)
  echo "result $case $&result"
end
.endc

.end
