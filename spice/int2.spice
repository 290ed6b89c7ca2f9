* Typed out by tools/intgen.py from the model's capacitor set; edit the generator.
.subckt int2 X1 X3 X2 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB INT_RESET INT_RESETB VBP VBPC VBNC VBN VDDA VSSA
* BRANCH +x1 3 CU
xs_x1 X1 L_x1 PH1D PH1DB VDDA VSSA sw_tg
xr_x1 VREF L_x1 PH2D PH2DB VDDA VSSA sw_tg
xc_x1_1 PLATE L_x1 cap_cmim w=16u l=16u
cb_x1_1 L_x1 VSSA 11.6f
xc_x1_2 PLATE L_x1 cap_cmim w=16u l=16u
cb_x1_2 L_x1 VSSA 11.6f
xc_x1_3 PLATE L_x1 cap_cmim w=16u l=16u
cb_x1_3 L_x1 VSSA 11.6f
cw_x1 L_x1 VSSA 90f
* BRANCH -x3 2 CU
xs_x3 X3 L_x3 PH2D PH2DB VDDA VSSA sw_tg
xr_x3 VREF L_x3 PH1D PH1DB VDDA VSSA sw_tg
xc_x3_1 PLATE L_x3 cap_cmim w=16u l=16u
cb_x3_1 L_x3 VSSA 11.6f
xc_x3_2 PLATE L_x3 cap_cmim w=16u l=16u
cb_x3_2 L_x3 VSSA 11.6f
cw_x3 L_x3 VSSA 90f
* SHARED TOP PLATES
xp_ref PLATE VREF PH1 PH1B VDDA VSSA sw_tg
xp_vg PLATE VG PH2 PH2B VDDA VSSA sw_tg
cw_plate PLATE VSSA 70f
cw_vg_plate VG PLATE 70f
* INTEGRATING CAPACITOR 44 CU
xci_1 VG X2 cap_cmim w=16u l=16u
cbi_1 X2 VSSA 11.6f
xci_2 VG X2 cap_cmim w=16u l=16u
cbi_2 X2 VSSA 11.6f
xci_3 VG X2 cap_cmim w=16u l=16u
cbi_3 X2 VSSA 11.6f
xci_4 VG X2 cap_cmim w=16u l=16u
cbi_4 X2 VSSA 11.6f
xci_5 VG X2 cap_cmim w=16u l=16u
cbi_5 X2 VSSA 11.6f
xci_6 VG X2 cap_cmim w=16u l=16u
cbi_6 X2 VSSA 11.6f
xci_7 VG X2 cap_cmim w=16u l=16u
cbi_7 X2 VSSA 11.6f
xci_8 VG X2 cap_cmim w=16u l=16u
cbi_8 X2 VSSA 11.6f
xci_9 VG X2 cap_cmim w=16u l=16u
cbi_9 X2 VSSA 11.6f
xci_10 VG X2 cap_cmim w=16u l=16u
cbi_10 X2 VSSA 11.6f
xci_11 VG X2 cap_cmim w=16u l=16u
cbi_11 X2 VSSA 11.6f
xci_12 VG X2 cap_cmim w=16u l=16u
cbi_12 X2 VSSA 11.6f
xci_13 VG X2 cap_cmim w=16u l=16u
cbi_13 X2 VSSA 11.6f
xci_14 VG X2 cap_cmim w=16u l=16u
cbi_14 X2 VSSA 11.6f
xci_15 VG X2 cap_cmim w=16u l=16u
cbi_15 X2 VSSA 11.6f
xci_16 VG X2 cap_cmim w=16u l=16u
cbi_16 X2 VSSA 11.6f
xci_17 VG X2 cap_cmim w=16u l=16u
cbi_17 X2 VSSA 11.6f
xci_18 VG X2 cap_cmim w=16u l=16u
cbi_18 X2 VSSA 11.6f
xci_19 VG X2 cap_cmim w=16u l=16u
cbi_19 X2 VSSA 11.6f
xci_20 VG X2 cap_cmim w=16u l=16u
cbi_20 X2 VSSA 11.6f
xci_21 VG X2 cap_cmim w=16u l=16u
cbi_21 X2 VSSA 11.6f
xci_22 VG X2 cap_cmim w=16u l=16u
cbi_22 X2 VSSA 11.6f
xci_23 VG X2 cap_cmim w=16u l=16u
cbi_23 X2 VSSA 11.6f
xci_24 VG X2 cap_cmim w=16u l=16u
cbi_24 X2 VSSA 11.6f
xci_25 VG X2 cap_cmim w=16u l=16u
cbi_25 X2 VSSA 11.6f
xci_26 VG X2 cap_cmim w=16u l=16u
cbi_26 X2 VSSA 11.6f
xci_27 VG X2 cap_cmim w=16u l=16u
cbi_27 X2 VSSA 11.6f
xci_28 VG X2 cap_cmim w=16u l=16u
cbi_28 X2 VSSA 11.6f
xci_29 VG X2 cap_cmim w=16u l=16u
cbi_29 X2 VSSA 11.6f
xci_30 VG X2 cap_cmim w=16u l=16u
cbi_30 X2 VSSA 11.6f
xci_31 VG X2 cap_cmim w=16u l=16u
cbi_31 X2 VSSA 11.6f
xci_32 VG X2 cap_cmim w=16u l=16u
cbi_32 X2 VSSA 11.6f
xci_33 VG X2 cap_cmim w=16u l=16u
cbi_33 X2 VSSA 11.6f
xci_34 VG X2 cap_cmim w=16u l=16u
cbi_34 X2 VSSA 11.6f
xci_35 VG X2 cap_cmim w=16u l=16u
cbi_35 X2 VSSA 11.6f
xci_36 VG X2 cap_cmim w=16u l=16u
cbi_36 X2 VSSA 11.6f
xci_37 VG X2 cap_cmim w=16u l=16u
cbi_37 X2 VSSA 11.6f
xci_38 VG X2 cap_cmim w=16u l=16u
cbi_38 X2 VSSA 11.6f
xci_39 VG X2 cap_cmim w=16u l=16u
cbi_39 X2 VSSA 11.6f
xci_40 VG X2 cap_cmim w=16u l=16u
cbi_40 X2 VSSA 11.6f
xci_41 VG X2 cap_cmim w=16u l=16u
cbi_41 X2 VSSA 11.6f
xci_42 VG X2 cap_cmim w=16u l=16u
cbi_42 X2 VSSA 11.6f
xci_43 VG X2 cap_cmim w=16u l=16u
cbi_43 X2 VSSA 11.6f
xci_44 VG X2 cap_cmim w=16u l=16u
cbi_44 X2 VSSA 11.6f
* RESET
xreset VG X2 INT_RESET INT_RESETB VDDA VSSA sw_tg
* OTA
xota VREF VG X2 VBP VBPC VBNC VBN FA FB VDDA VSSA ota_fc
* FOLD CLAMPS
* 1u x 1u: takes the 1.75 uA excess of OTA2 and OTA3 (3 uA in OTA4) at 1.55 to 1.7 V
xclamp_a VSSA VSSA FA VDDA sg13_hv_pmos w=1u l=1u ng=1
xclamp_b VSSA VSSA FB VDDA sg13_hv_pmos w=1u l=1u ng=1
* WIRE LOADS
cw_vg VG VSSA 190f
cw_out X2 VSSA 75f
.ends int2
