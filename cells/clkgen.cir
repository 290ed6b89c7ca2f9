.subckt clkgen CLKA PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDDA VSSA
* INPUT
XNIN CLKB CLKA VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XPIN CLKB CLKA VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1

* PHASE 1
XNR1A SET1 CLKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XNR1B SET1 PH2D VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XPR1A SET1S CLKB VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XPR1B SET1 PH2D SET1S VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XNS1A E1N SET1 VSSA VSSA sg13_hv_nmos w=0.3u l=5u ng=1 ; slow stage, sets the non-overlap
XPS1A E1N SET1 VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 ; slow stage, sets the non-overlap
XNS1B E1 E1N VSSA VSSA sg13_hv_nmos w=0.3u l=5u ng=1 ; slow stage, sets the non-overlap
XPS1B E1 E1N VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 ; slow stage, sets the non-overlap
XNO1A PH1B E1 VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
XPO1A PH1B E1 VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XNO1B PH1 PH1B VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1 ; drives 80 fF of gates and wire
XPO1B PH1 PH1B VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1 ; drives 80 fF of gates and wire
XNL1A L1N E1 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPL1A L1N E1 VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay
XNL1B L1 L1N VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPL1B L1 L1N VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay
XND1A PH1DB L1 VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
XPD1A PH1DB L1 VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XND1B PH1D PH1DB VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
XPD1B PH1D PH1DB VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1

* PHASE 2
XNR2A SET2 CLKA VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XNR2B SET2 PH1D VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XPR2A SET2S CLKA VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XPR2B SET2 PH1D SET2S VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XNS2A E2N SET2 VSSA VSSA sg13_hv_nmos w=0.3u l=5u ng=1 ; slow stage, sets the non-overlap
XPS2A E2N SET2 VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 ; slow stage, sets the non-overlap
XNS2B E2 E2N VSSA VSSA sg13_hv_nmos w=0.3u l=5u ng=1 ; slow stage, sets the non-overlap
XPS2B E2 E2N VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 ; slow stage, sets the non-overlap
XNO2A PH2B E2 VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
XPO2A PH2B E2 VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XNO2B PH2 PH2B VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1 ; drives 80 fF of gates and wire
XPO2B PH2 PH2B VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1 ; drives 80 fF of gates and wire
XNL2A L2N E2 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPL2A L2N E2 VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay
XNL2B L2 L2N VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPL2B L2 L2N VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay
XND2A PH2DB L2 VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
XPD2A PH2DB L2 VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1
XND2B PH2D PH2DB VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u ng=1
XPD2B PH2D PH2DB VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1

* WIRE LOADS
C1 CLKB VSSA 2f ; estimated wire load
C2 SET1 VSSA 2f ; estimated wire load
C3 E1N VSSA 2f ; estimated wire load
C4 E1 VSSA 2f ; estimated wire load
C5 L1N VSSA 2f ; estimated wire load
C6 L1 VSSA 2f ; estimated wire load
C7 SET2 VSSA 2f ; estimated wire load
C8 E2N VSSA 2f ; estimated wire load
C9 E2 VSSA 2f ; estimated wire load
C10 L2N VSSA 2f ; estimated wire load
C11 L2 VSSA 2f ; estimated wire load
.ends
