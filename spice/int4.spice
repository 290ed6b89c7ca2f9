* Typed out by tools/intgen.py from the model's capacitor set; edit the generator.
.subckt int4 X3 X4 VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB INT_RESET INT_RESETB VBP VBPC VBNC VBN VDDA VSSA
* BRANCH +x3 1 CU
xs_x3 X3 L_x3 PH1D PH1DB VDDA VSSA sw_tg
xr_x3 VREF L_x3 PH2D PH2DB VDDA VSSA sw_tg
xc_x3_1 PLATE L_x3 cap_cmim w=16u l=16u
cb_x3_1 L_x3 VSSA 11.6f
cw_x3 L_x3 VSSA 90f
* BRANCH -x4 1 CU
xs_x4 X4 L_x4 PH2D PH2DB VDDA VSSA sw_tg
xr_x4 VREF L_x4 PH1D PH1DB VDDA VSSA sw_tg
xc_x4_1 PLATE L_x4 cap_cmim w=16u l=16u
cb_x4_1 L_x4 VSSA 11.6f
cw_x4 L_x4 VSSA 90f
* SHARED TOP PLATES
xp_ref PLATE VREF PH1 PH1B VDDA VSSA sw_tg
xp_vg PLATE VG PH2 PH2B VDDA VSSA sw_tg
cw_plate PLATE VSSA 70f
cw_vg_plate VG PLATE 70f
* INTEGRATING CAPACITOR 6 CU
xci_1 VG X4 cap_cmim w=16u l=16u
cbi_1 X4 VSSA 11.6f
xci_2 VG X4 cap_cmim w=16u l=16u
cbi_2 X4 VSSA 11.6f
xci_3 VG X4 cap_cmim w=16u l=16u
cbi_3 X4 VSSA 11.6f
xci_4 VG X4 cap_cmim w=16u l=16u
cbi_4 X4 VSSA 11.6f
xci_5 VG X4 cap_cmim w=16u l=16u
cbi_5 X4 VSSA 11.6f
xci_6 VG X4 cap_cmim w=16u l=16u
cbi_6 X4 VSSA 11.6f
* RESET
xreset VG X4 INT_RESET INT_RESETB VDDA VSSA sw_tg
* OTA
xota VREF VG X4 VBP VBPC VBNC VBN FA FB VDDA VSSA ota_fc4
* FOLD CLAMPS
* 1u x 1u: takes the 1.75 uA excess of OTA2 and OTA3 (3 uA in OTA4) at 1.55 to 1.7 V
xclamp_a VSSA VSSA FA VDDA sg13_hv_pmos w=1u l=1u ng=1
xclamp_b VSSA VSSA FB VDDA sg13_hv_pmos w=1u l=1u ng=1
* WIRE LOADS
cw_vg VG VSSA 190f
cw_out X4 VSSA 75f
.ends int4
