* Typed out by tools/intgen.py from the model's capacitor set; edit the generator.
.subckt int3 X2 X4 X3 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB INT_RESET INT_RESETB VBP VBPC VBNC VBN VDDA VSSA
* BRANCH +x2 3 CU
xs_x2 X2 L_x2 PH2D PH2DB VDDA VSSA sw_tg
xr_x2 VREF L_x2 PH1D PH1DB VDDA VSSA sw_tg
xc_x2_1 PLATE L_x2 cap_cmim w=16u l=16u
cb_x2_1 L_x2 VSSA 11.6f
xc_x2_2 PLATE L_x2 cap_cmim w=16u l=16u
cb_x2_2 L_x2 VSSA 11.6f
xc_x2_3 PLATE L_x2 cap_cmim w=16u l=16u
cb_x2_3 L_x2 VSSA 11.6f
cw_x2 L_x2 VSSA 90f
* BRANCH -x4 2 CU
xs_x4 X4 L_x4 PH1D PH1DB VDDA VSSA sw_tg
xr_x4 VREF L_x4 PH2D PH2DB VDDA VSSA sw_tg
xc_x4_1 PLATE L_x4 cap_cmim w=16u l=16u
cb_x4_1 L_x4 VSSA 11.6f
xc_x4_2 PLATE L_x4 cap_cmim w=16u l=16u
cb_x4_2 L_x4 VSSA 11.6f
cw_x4 L_x4 VSSA 90f
* SHARED TOP PLATES
xp_ref PLATE VREF PH2 PH2B VDDA VSSA sw_tg
xp_vg PLATE VG PH1 PH1B VDDA VSSA sw_tg
cw_plate PLATE VSSA 70f
cw_vg_plate VG PLATE 70f
* INTEGRATING CAPACITOR 29 CU
xci_1 VG X3 cap_cmim w=16u l=16u
cbi_1 X3 VSSA 11.6f
xci_2 VG X3 cap_cmim w=16u l=16u
cbi_2 X3 VSSA 11.6f
xci_3 VG X3 cap_cmim w=16u l=16u
cbi_3 X3 VSSA 11.6f
xci_4 VG X3 cap_cmim w=16u l=16u
cbi_4 X3 VSSA 11.6f
xci_5 VG X3 cap_cmim w=16u l=16u
cbi_5 X3 VSSA 11.6f
xci_6 VG X3 cap_cmim w=16u l=16u
cbi_6 X3 VSSA 11.6f
xci_7 VG X3 cap_cmim w=16u l=16u
cbi_7 X3 VSSA 11.6f
xci_8 VG X3 cap_cmim w=16u l=16u
cbi_8 X3 VSSA 11.6f
xci_9 VG X3 cap_cmim w=16u l=16u
cbi_9 X3 VSSA 11.6f
xci_10 VG X3 cap_cmim w=16u l=16u
cbi_10 X3 VSSA 11.6f
xci_11 VG X3 cap_cmim w=16u l=16u
cbi_11 X3 VSSA 11.6f
xci_12 VG X3 cap_cmim w=16u l=16u
cbi_12 X3 VSSA 11.6f
xci_13 VG X3 cap_cmim w=16u l=16u
cbi_13 X3 VSSA 11.6f
xci_14 VG X3 cap_cmim w=16u l=16u
cbi_14 X3 VSSA 11.6f
xci_15 VG X3 cap_cmim w=16u l=16u
cbi_15 X3 VSSA 11.6f
xci_16 VG X3 cap_cmim w=16u l=16u
cbi_16 X3 VSSA 11.6f
xci_17 VG X3 cap_cmim w=16u l=16u
cbi_17 X3 VSSA 11.6f
xci_18 VG X3 cap_cmim w=16u l=16u
cbi_18 X3 VSSA 11.6f
xci_19 VG X3 cap_cmim w=16u l=16u
cbi_19 X3 VSSA 11.6f
xci_20 VG X3 cap_cmim w=16u l=16u
cbi_20 X3 VSSA 11.6f
xci_21 VG X3 cap_cmim w=16u l=16u
cbi_21 X3 VSSA 11.6f
xci_22 VG X3 cap_cmim w=16u l=16u
cbi_22 X3 VSSA 11.6f
xci_23 VG X3 cap_cmim w=16u l=16u
cbi_23 X3 VSSA 11.6f
xci_24 VG X3 cap_cmim w=16u l=16u
cbi_24 X3 VSSA 11.6f
xci_25 VG X3 cap_cmim w=16u l=16u
cbi_25 X3 VSSA 11.6f
xci_26 VG X3 cap_cmim w=16u l=16u
cbi_26 X3 VSSA 11.6f
xci_27 VG X3 cap_cmim w=16u l=16u
cbi_27 X3 VSSA 11.6f
xci_28 VG X3 cap_cmim w=16u l=16u
cbi_28 X3 VSSA 11.6f
xci_29 VG X3 cap_cmim w=16u l=16u
cbi_29 X3 VSSA 11.6f
* RESET
xreset VG X3 INT_RESET INT_RESETB VDDA VSSA sw_tg
* OTA
xota VREF VG X3 VBP VBPC VBNC VBN FA FB VDDA VSSA ota_fc
* FOLD CLAMPS
* 1u x 1u: takes the 1.75 uA excess of OTA2 and OTA3 (3 uA in OTA4) at 1.55 to 1.7 V
xclamp_a VSSA VSSA FA VDDA sg13_hv_pmos w=1u l=1u ng=1
xclamp_b VSSA VSSA FB VDDA sg13_hv_pmos w=1u l=1u ng=1
* WIRE LOADS
cw_vg VG VSSA 190f
cw_out X3 VSSA 75f
.ends int3
