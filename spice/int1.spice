* Typed out by tools/intgen.py from the model's capacitor set; edit the generator.
.subckt int1 IN CAL CALB X2 X1 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB INT_RESET INT_RESETB VBP VBPC VBNC VBN FOLDA FOLDB VDDA VSSA
* INPUT MUX
xmux_in IN INM CALB CAL VDDA VSSA sw_tg
xmux_ref VREF INM CAL CALB VDDA VSSA sw_tg
* BRANCH +in 4 CU
xs_in INM L_in PH2D PH2DB VDDA VSSA sw_tg
xr_in VREF L_in PH1D PH1DB VDDA VSSA sw_tg
xc_in_1 PLATE L_in cap_cmim w=16u l=16u
cb_in_1 L_in VSSA 11.6f
xc_in_2 PLATE L_in cap_cmim w=16u l=16u
cb_in_2 L_in VSSA 11.6f
xc_in_3 PLATE L_in cap_cmim w=16u l=16u
cb_in_3 L_in VSSA 11.6f
xc_in_4 PLATE L_in cap_cmim w=16u l=16u
cb_in_4 L_in VSSA 11.6f
cw_in L_in VSSA 5f
* BRANCH -x1 3 CU
xs_x1 X1 L_x1 PH1D PH1DB VDDA VSSA sw_tg
xr_x1 VREF L_x1 PH2D PH2DB VDDA VSSA sw_tg
xc_x1_1 PLATE L_x1 cap_cmim w=16u l=16u
cb_x1_1 L_x1 VSSA 11.6f
xc_x1_2 PLATE L_x1 cap_cmim w=16u l=16u
cb_x1_2 L_x1 VSSA 11.6f
xc_x1_3 PLATE L_x1 cap_cmim w=16u l=16u
cb_x1_3 L_x1 VSSA 11.6f
cw_x1 L_x1 VSSA 5f
* BRANCH -x2 3 CU
xs_x2 X2 L_x2 PH1D PH1DB VDDA VSSA sw_tg
xr_x2 VREF L_x2 PH2D PH2DB VDDA VSSA sw_tg
xc_x2_1 PLATE L_x2 cap_cmim w=16u l=16u
cb_x2_1 L_x2 VSSA 11.6f
xc_x2_2 PLATE L_x2 cap_cmim w=16u l=16u
cb_x2_2 L_x2 VSSA 11.6f
xc_x2_3 PLATE L_x2 cap_cmim w=16u l=16u
cb_x2_3 L_x2 VSSA 11.6f
cw_x2 L_x2 VSSA 5f
* SHARED TOP PLATES
xp_ref PLATE VREF PH2 PH2B VDDA VSSA sw_tg
xp_vg PLATE VG PH1 PH1B VDDA VSSA sw_tg
cw_plate PLATE VSSA 10f
* INTEGRATING CAPACITOR 18 CU
xci_1 VG X1 cap_cmim w=16u l=16u
cbi_1 X1 VSSA 11.6f
xci_2 VG X1 cap_cmim w=16u l=16u
cbi_2 X1 VSSA 11.6f
xci_3 VG X1 cap_cmim w=16u l=16u
cbi_3 X1 VSSA 11.6f
xci_4 VG X1 cap_cmim w=16u l=16u
cbi_4 X1 VSSA 11.6f
xci_5 VG X1 cap_cmim w=16u l=16u
cbi_5 X1 VSSA 11.6f
xci_6 VG X1 cap_cmim w=16u l=16u
cbi_6 X1 VSSA 11.6f
xci_7 VG X1 cap_cmim w=16u l=16u
cbi_7 X1 VSSA 11.6f
xci_8 VG X1 cap_cmim w=16u l=16u
cbi_8 X1 VSSA 11.6f
xci_9 VG X1 cap_cmim w=16u l=16u
cbi_9 X1 VSSA 11.6f
xci_10 VG X1 cap_cmim w=16u l=16u
cbi_10 X1 VSSA 11.6f
xci_11 VG X1 cap_cmim w=16u l=16u
cbi_11 X1 VSSA 11.6f
xci_12 VG X1 cap_cmim w=16u l=16u
cbi_12 X1 VSSA 11.6f
xci_13 VG X1 cap_cmim w=16u l=16u
cbi_13 X1 VSSA 11.6f
xci_14 VG X1 cap_cmim w=16u l=16u
cbi_14 X1 VSSA 11.6f
xci_15 VG X1 cap_cmim w=16u l=16u
cbi_15 X1 VSSA 11.6f
xci_16 VG X1 cap_cmim w=16u l=16u
cbi_16 X1 VSSA 11.6f
xci_17 VG X1 cap_cmim w=16u l=16u
cbi_17 X1 VSSA 11.6f
xci_18 VG X1 cap_cmim w=16u l=16u
cbi_18 X1 VSSA 11.6f
* RESET
xreset VG X1 INT_RESET INT_RESETB VDDA VSSA sw_tg
* OTA
xota VREF VG X1 VBP VBPC VBNC VBN FOLDA FOLDB VDDA VSSA ota_fc
* WIRE LOADS
cw_vg VG VSSA 10f
cw_out X1 VSSA 30f
.ends int1
