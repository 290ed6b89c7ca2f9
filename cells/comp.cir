.subckt comp INP INN STROBE EN OUTP VBP VBN VDDA VSSA
* PREAMPLIFIER TAIL, ON WITH EN
XMEN ENB EN VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XMENP ENB EN VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XMSW SW ENB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; open while EN is low, so no current flows
XMT TAIL VBP SW VDDA sg13_hv_pmos w=1u l=4u ng=1 ; half unit, 0.25 uA

* PREAMPLIFIER
XM1 DM INP TAIL TAIL sg13_hv_pmos w=10u l=11u ng=2 ; 110 um2 for 0.6 mV offset sigma
XM2 DP INN TAIL TAIL sg13_hv_pmos w=10u l=11u ng=2 ; 110 um2 for 0.6 mV offset sigma
XML1 DM DM VSSA VSSA sg13_hv_nmos w=0.3u l=8u ng=1 ; strong inversion load, gain about 7
XML2 DP DP VSSA VSSA sg13_hv_nmos w=0.3u l=8u ng=1 ; strong inversion load, gain about 7

XCM DM VSSA cap_cmim w=11.5u l=11.5u ; 200 fF holds DM against latch kickback
XCP DP VSSA cap_cmim w=11.5u l=11.5u ; 200 fF holds DP against latch kickback
C11 DM VSSA 10f ; bottom plate of XCM
C12 DP VSSA 10f ; bottom plate of XCP

* STROBE GATING
XNG1 CKB STROBE NG VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XNG2 NG EN VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XPG1 CKB STROBE VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1
XPG2 CKB EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1
XNG3 CK CKB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XPG3 CK CKB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1

* DYNAMIC LATCH, PMOS INPUT
XLT LS CKB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
XL1 X1 DP LS LS sg13_hv_pmos w=2u l=1u ng=1 ; offset divided by the preamplifier gain
XL2 X2 DM LS LS sg13_hv_pmos w=2u l=1u ng=1 ; offset divided by the preamplifier gain
XL3 OA OB X1 LS sg13_hv_pmos w=1u l=0.4u ng=1
XL4 OB OA X2 LS sg13_hv_pmos w=1u l=0.4u ng=1
XL5 OA OB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XL6 OB OA VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XR1 OA CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XR2 OB CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XR3 X1 CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XR4 X2 CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1

* SET-RESET LATCH
XS1 Q OA VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS2 Q QB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS3 QS1 OA VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS4 Q QB QS1 VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS5 QB OB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS6 QB Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS7 QS2 OB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS8 QB Q QS2 VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1

* OUTPUT
XO1 OUTB Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XO2 OUTB Q VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XO3 OUTP OUTB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XO4 OUTP OUTB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1

* WIRE LOADS
C1 TAIL VSSA 5f ; estimated wire load
C2 DM VSSA 3f ; estimated wire load
C3 DP VSSA 3f ; estimated wire load
C4 OA VSSA 2f ; estimated wire load
C5 OB VSSA 2f ; estimated wire load
C6 CK VSSA 2f ; estimated wire load
C7 CKB VSSA 2f ; estimated wire load
C8 Q VSSA 2f ; estimated wire load
C9 QB VSSA 2f ; estimated wire load
C10 SW VSSA 2f ; estimated wire load
.ends
