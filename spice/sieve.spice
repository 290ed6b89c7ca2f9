* micro-sieve: analog core and calibration logic
.subckt sieve IN VREF OUT CLK EN DONE VDDA VDDD VSSA
xcore IN VREF OUT CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL INT_RESET BIASOK CMP VDDA VDDD VSSA sieve_core
xlogic CLK EN BIASOK CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL INT_RESET DONE VDDD sar_cal_logic
.ends sieve
