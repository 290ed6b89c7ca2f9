* SAR_CAL LOGIC, ICARUS THROUGH D_COSIM
.subckt sar_cal_logic CLK EN BIASOK CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL INT_RESET DONE VDDD

* INPUTS
ain [CLK EN BIASOK CMP] [clk_d en_d biasok_d cmp_d] sar_cal_in
.model sar_cal_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
C1 CLK 0 3f
C2 EN 0 3f
C3 BIASOK 0 3f
C4 CMP 0 3f

* LOGIC
alogic [clk_d en_d biasok_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d int_reset_d done_d] sar_cal_vvp
.model sar_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cal.vvp"]

* OUTPUTS
* Standard-cell drive: 0.5 ns edges behind about 2 kOhm
aout [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d int_reset_d done_d]
+ [trim4_s trim3_s trim2_s trim1_s trim0_s cal_s int_reset_s done_s] sar_cal_out
.model sar_cal_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n
R1 trim4_s TRIM4 2k
R2 trim3_s TRIM3 2k
R3 trim2_s TRIM2 2k
R4 trim1_s TRIM1 2k
R5 trim0_s TRIM0 2k
R6 cal_s CAL 2k
R7 int_reset_s INT_RESET 2k
R8 done_s DONE 2k

.ends sar_cal_logic
