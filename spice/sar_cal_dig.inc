* sar_cal logic through d_cosim

.subckt sar_cal_dig vddd vss clk rst_n core_ok cmp_hi trim5 trim4 trim3 trim2 trim1 trim0 half_step pad_en cmp_en done cal_err

* Sense the inputs
* One threshold at half of vddd, so no input is ever unknown. A clock that
* passed through an unknown band would reach Icarus as 0-x-1, which is two
* rising edges in Verilog.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(core_ok vss) %vd(cmp_hi vss)]
+ [clk_d rst_n_d core_ok_d cmp_hi_d] sar_cal_in
.model sar_cal_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* Run sar_cal in Icarus
* signoff puts the project root for $ROOT and links the file into the run
* folder. A deck run by hand must give the path itself.
alogic [clk_d rst_n_d core_ok_d cmp_hi_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_step_d pad_en_d cmp_en_d done_d cal_err_d] sar_cal_vvp
.model sar_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"]

* Drive the outputs
* The bridge's own 1 ns edge is slower than a kit cell, so 0.2 ns is set.
* out_high takes the corner's vddd parameter, not the vddd node.
aoutputs [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_step_d pad_en_d cmp_en_d done_d cal_err_d]
+ [%vd(trim5_b vss) %vd(trim4_b vss) %vd(trim3_b vss) %vd(trim2_b vss) %vd(trim1_b vss)
+ %vd(trim0_b vss) %vd(half_step_b vss) %vd(pad_en_b vss) %vd(cmp_en_b vss) %vd(done_b vss)
+ %vd(cal_err_b vss)] sar_cal_out
.model sar_cal_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n

* Output resistance of a small cell
rtrim5 trim5_b trim5 2k
rtrim4 trim4_b trim4 2k
rtrim3 trim3_b trim3 2k
rtrim2 trim2_b trim2 2k
rtrim1 trim1_b trim1 2k
rtrim0 trim0_b trim0 2k
rhalf_step half_step_b half_step 2k
rpad_en pad_en_b pad_en 2k
rcmp_en cmp_en_b cmp_en 2k
rdone done_b done 2k
rcal_err cal_err_b cal_err 2k

.ends sar_cal_dig
