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

XCM DM VSSA cap_cmim w=14u l=14u ; 300 fF holds DM against the latch's kickback
XCP DP VSSA cap_cmim w=14u l=14u ; 300 fF holds DP against the latch's kickback
C11 DM VSSA 15f ; bottom plate of XCM
C12 DP VSSA 15f ; bottom plate of XCP

* STROBE GATING
* The latch evaluates while STROBE and EN are high. The gate is weak and loaded, so CKB takes
* several ns to fall and the latch leaves reset gently.
XNG1 CKB STROBE NG VSSA sg13_hv_nmos w=0.3u l=2u ng=1
XNG2 NG EN VSSA VSSA sg13_hv_nmos w=0.3u l=2u ng=1
XPG1 CKB STROBE VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1
XPG2 CKB EN VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1
XCCKB CKB VSSA cap_cmim w=5.1u l=5.1u ; 40 fF sets the CKB edge

* DYNAMIC LATCH, PMOS INPUT
* A 3 uA source feeds the tail, the tail carries 40 fF and each internal node 20 fF, and every
* node is held at VSSA in reset. A regeneration then takes tens of ns, so the simulator follows
* it over many time steps.
XLT TS CKB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; tail switch
XLI LS VBP TS VDDA sg13_hv_pmos w=12u l=4u ng=6 ; six VBP units, 3 uA limits the regeneration
XLC LS CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; holds the tail at VSSA in reset
XCLS LS VSSA cap_cmim w=5.1u l=5.1u ; 40 fF, the tail rises at 3 uA over about 30 ns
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
XCX1 X1 VSSA cap_cmim w=3.6u l=3.6u ; 20 fF slows the regeneration
XCX2 X2 VSSA cap_cmim w=3.6u l=3.6u ; 20 fF slows the regeneration
XCOA OA VSSA cap_cmim w=3.6u l=3.6u ; 20 fF slows the regeneration
XCOB OB VSSA cap_cmim w=3.6u l=3.6u ; 20 fF slows the regeneration

* LATCH OUTPUT BUFFERS
* OA and OB drive only these inverters. A set-reset latch on OA and OB loads them according to the
* held decision and makes each decision lean towards the opposite of the last one by about 0.8 mV.
XI1 SA OA VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum load on OA
XI2 SA OA VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; minimum load on OA
XI3 SB OB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum load on OB
XI4 SB OB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; minimum load on OB

* SET-RESET LATCH
* A strong set device overrides a weak inverter pair, so the latch has no series stack node
* that floats while it holds.
XS1 Q SB VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 ; sets Q, overrides XS4
XS2 Q QB VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 ; weak keeper
XS4 Q QB VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak keeper, loses to XS1
XS5 QB SA VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 ; sets QB, overrides XS8
XS6 QB Q VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 ; weak keeper
XS8 QB Q VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak keeper, loses to XS5
XCQ Q VSSA cap_cmim w=3.6u l=3.6u ; 20 fF, so the latch flips over a few ns
XCQB QB VSSA cap_cmim w=3.6u l=3.6u ; 20 fF, so the latch flips over a few ns
XSR Q ENB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; clears Q while EN is low, so the latch has a state from power-up

* OUTPUT
XO1 OUTB Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XO2 OUTB Q VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1
XO3 OUTP OUTB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XO4 OUTP OUTB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1

* WIRE LOADS
C1 TAIL VSSA 5f ; estimated wire load
C2 DM VSSA 3f ; estimated wire load
C3 DP VSSA 3f ; estimated wire load
C4 OA VSSA 5f ; estimated wire load
C5 OB VSSA 5f ; estimated wire load
C7 CKB VSSA 5f ; estimated wire load
C8 Q VSSA 5f ; estimated wire load
C9 QB VSSA 5f ; estimated wire load
C10 SW VSSA 2f ; estimated wire load
C13 SA VSSA 2f ; estimated wire load
C14 SB VSSA 2f ; estimated wire load
C15 X1 VSSA 5f ; estimated wire load
C16 X2 VSSA 5f ; estimated wire load
C17 LS VSSA 5f ; estimated wire load
C19 NG VSSA 2f ; estimated wire load
C21 TS VSSA 2f ; estimated wire load
.ends
