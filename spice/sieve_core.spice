* micro-sieve analog core: ladder, bias, clocks, trim, comparator and level shifters
.subckt sieve_core IN VREF OUT CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL INT_RESET BIASOK_D CMP_D
+ VDDA VDDD VSSA

* BIAS
xbias VBP VBPC VBNC VBN IREF BIASOK VDDA VSSA bias_cgm

* CLOCKS
xls_clk CLK CLKA VDDD VDDA VSSA ls_up
xclk CLKA PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDDA VSSA clkgen

* CONTROL INTO VDDA
xls_t4 TRIM4 CODE4 VDDD VDDA VSSA ls_up
xls_t3 TRIM3 CODE3 VDDD VDDA VSSA ls_up
xls_t2 TRIM2 CODE2 VDDD VDDA VSSA ls_up
xls_t1 TRIM1 CODE1 VDDD VDDA VSSA ls_up
xls_t0 TRIM0 CODE0 VDDD VDDA VSSA ls_up
xls_cal CAL CALA VDDD VDDA VSSA ls_up
xls_rst INT_RESET RSTA VDDD VDDA VSSA ls_up
xinv_cal CALA CALAB VDDA VSSA inv_hv
xinv_rst RSTA RSTAB VDDA VSSA inv_hv

* STATUS INTO VDDD
xls_bok BIASOK BIASOK_D VDDD VDDA VSSA ls_dn
xls_cmp CMPA CMP_D VDDD VDDA VSSA ls_dn

* TRIM DAC ON OTA1
* A higher code acts as a negative shift at OTA1's INP and moves OUT down. For that sign the
* DAC's FOLDA output goes to OTA1's FOLDB.
xdac IREF CODE4 CODE3 CODE2 CODE1 CODE0 CALA FOLDB FOLDA VDDA VSSA trim_dac

* LADDER
xint1 IN CALA CALAB X2 X1 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RSTA RSTAB
+ VBP VBPC VBNC VBN FOLDA FOLDB VDDA VSSA int1
xint2 X1 X3 X2 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RSTA RSTAB
+ VBP VBPC VBNC VBN VDDA VSSA int2
xint3 X2 OUT X3 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RSTA RSTAB
+ VBP VBPC VBNC VBN VDDA VSSA int3
xint4 X3 OUT VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RSTA RSTAB
+ VBP VBPC VBNC VBN VDDA VSSA int4

* COMPARATOR
* It tracks OUT in PH1, where int4 holds OUT and the converter samples it, holds from PH1's fall
* and evaluates in PH2, away from the ladder's sampling edges.
xcomp OUT VREF PH1 PH2 CALA CMPA VBP VBN VDDA VSSA comp
* WIRE LOADS
* Estimated from the floorplan: VREF and the phases run along all four integrators.
cw_vref VREF VSSA 200f
cw_in IN VSSA 50f
cw_out OUT VSSA 100f
cw_ph1 PH1 VSSA 80f
cw_ph1b PH1B VSSA 80f
cw_ph1d PH1D VSSA 80f
cw_ph1db PH1DB VSSA 80f
cw_ph2 PH2 VSSA 80f
cw_ph2b PH2B VSSA 80f
cw_ph2d PH2D VSSA 80f
cw_ph2db PH2DB VSSA 80f
cw_cala CALA VSSA 20f
cw_calab CALAB VSSA 20f
cw_rsta RSTA VSSA 30f
cw_rstab RSTAB VSSA 30f
.ends sieve_core
