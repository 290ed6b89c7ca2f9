.subckt comp INP INN STROBE EN OUTP VBP VBN VDDA VSSA
* PREAMPLIFIER TAIL, ON WITH EN
XMEN ENB EN VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XMENP ENB EN VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XMSW SW ENB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; open while EN is low, so no current flows
XMT TAIL VBP SW VDDA sg13_hv_pmos w=1u l=4u ng=1 ; half unit, 0.25 uA

* PREAMPLIFIER
XM1 DM INP TAIL TAIL sg13_hv_pmos w=10u l=11u ng=2 ; 110 um2 for 0.6 mV offset sigma
XM2 DP INN TAIL TAIL sg13_hv_pmos w=10u l=11u ng=2 ; 110 um2 for 0.6 mV offset sigma
XML1 DM DM VSSA VSSA sg13_hv_nmos w=0.3u l=8u ng=1 ; strong inversion load, measured gain about 2
XML2 DP DP VSSA VSSA sg13_hv_nmos w=0.3u l=8u ng=1 ; strong inversion load, measured gain about 2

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

* LATCH OUTPUT BUFFERS
* OA and OB drive only these inverters. A set-reset latch on OA and OB loads them according to the
* held decision and makes each decision lean towards the opposite of the last one by about 0.8 mV.
XI1 SA OA VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum load on OA
XI2 SA OA VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; minimum load on OA
XI3 SB OB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum load on OB
XI4 SB OB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; minimum load on OB

* SET-RESET LATCH
XS1 Q SB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS2 Q QB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS3 Q SB QS1 VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS4 QS1 QB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS5 QB SA VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS6 QB Q VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XS7 QB SA QS2 VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XS8 QS2 Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT
XO1 OUTB Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XO2 OUTB Q VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XO3 OUTP OUTB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XO4 OUTP OUTB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
XO5 QBD QB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; dummy, loads QB like XO1 loads Q
XO6 QBD QB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; dummy, loads QB like XO2 loads Q

* WIRE LOADS
C1 TAIL VSSA 5f ; estimated wire load
C2 DM VSSA 3f ; estimated wire load
C3 DP VSSA 3f ; estimated wire load
C4 OA VSSA 20f ; wire load, also keeps each regeneration over several time steps
C5 OB VSSA 20f ; wire load, also keeps each regeneration over several time steps
C6 CK VSSA 20f ; wire load, also keeps each regeneration over several time steps
C7 CKB VSSA 20f ; wire load, also keeps each regeneration over several time steps
C8 Q VSSA 20f ; wire load, also keeps each regeneration over several time steps
C9 QB VSSA 20f ; wire load, also keeps each regeneration over several time steps
C10 SW VSSA 2f ; estimated wire load
C13 SA VSSA 2f ; estimated wire load
C14 SB VSSA 2f ; estimated wire load
C15 X1 VSSA 20f ; wire load, also keeps each regeneration over several time steps
C16 X2 VSSA 20f ; wire load, also keeps each regeneration over several time steps
C17 LS VSSA 20f ; wire load, also keeps each regeneration over several time steps
.ends
