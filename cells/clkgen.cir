.subckt clkgen CLKA PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDDA VSSA
* Every phase is a gate of CLKA and its delayed copies A1 to A3, without a loop. Each CLK edge
* then gives four edge times, and the first coincides with CLKA, which keeps transients short.
* The gates are weak on purpose: phase edges of 10 to 30 ns let the simulator follow every switch
* edge over several time steps, and the non-overlap is widened to match.
* DELAY TO A1, EARLY TO LATE
XNA1A A1N CLKA VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPA1A A1N CLKA VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay
XNA1B A1 A1N VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPA1B A1 A1N VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay

* DELAY TO A2, NON-OVERLAP
XNA2A A2N A1 VSSA VSSA sg13_hv_nmos w=0.3u l=8u ng=1 ; slow stage, sets the non-overlap
XPA2A A2N A1 VDDA VDDA sg13_hv_pmos w=0.3u l=16u ng=1 ; slow stage, sets the non-overlap
XNA2B A2 A2N VSSA VSSA sg13_hv_nmos w=0.3u l=8u ng=1 ; slow stage, sets the non-overlap
XPA2B A2 A2N VDDA VDDA sg13_hv_pmos w=0.3u l=16u ng=1 ; slow stage, sets the non-overlap

* DELAY TO A3, EARLY TO LATE
XNA3A A3N A2 VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPA3A A3N A2 VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay
XNA3B A3 A3N VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; slow stage, sets the early-to-late delay
XPA3B A3 A3N VDDA VDDA sg13_hv_pmos w=0.3u l=8u ng=1 ; slow stage, sets the early-to-late delay

* PHASE 1, CLKA AND A2
XN1A PH1B CLKA N1S VSSA sg13_hv_nmos w=0.8u l=3u ng=1 ; series pair, long, for slow edges and little crowbar current
XN1B N1S A2 VSSA VSSA sg13_hv_nmos w=0.8u l=3u ng=1 ; series pair, long, for slow edges and little crowbar current
XP1A PH1B CLKA VDDA VDDA sg13_hv_pmos w=0.8u l=2.4u ng=1
XP1B PH1B A2 VDDA VDDA sg13_hv_pmos w=0.8u l=2.4u ng=1
XN1O PH1 PH1B VSSA VSSA sg13_hv_nmos w=0.3u l=6u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire
XP1O PH1 PH1B VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire

* PHASE 1 LATE, A1 AND A3
XN1DA PH1DB A1 N1DS VSSA sg13_hv_nmos w=0.8u l=3u ng=1 ; series pair, long, for slow edges and little crowbar current
XN1DB N1DS A3 VSSA VSSA sg13_hv_nmos w=0.8u l=3u ng=1 ; series pair, long, for slow edges and little crowbar current
XP1DA PH1DB A1 VDDA VDDA sg13_hv_pmos w=0.8u l=2.4u ng=1
XP1DB PH1DB A3 VDDA VDDA sg13_hv_pmos w=0.8u l=2.4u ng=1
XN1DO PH1D PH1DB VSSA VSSA sg13_hv_nmos w=0.3u l=6u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire
XP1DO PH1D PH1DB VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire

* PHASE 2, NEITHER CLKA NOR A2
XN2A PH2 CLKA VSSA VSSA sg13_hv_nmos w=0.4u l=3u ng=1 ; long, for slow edges and little crowbar current
XN2B PH2 A2 VSSA VSSA sg13_hv_nmos w=0.4u l=3u ng=1 ; long, for slow edges and little crowbar current
XP2A P2S CLKA VDDA VDDA sg13_hv_pmos w=1.6u l=2.4u ng=1 ; series pair, long, for slow edges and little crowbar current
XP2B PH2 A2 P2S VDDA sg13_hv_pmos w=1.6u l=2.4u ng=1 ; series pair, long, for slow edges and little crowbar current
XN2O PH2B PH2 VSSA VSSA sg13_hv_nmos w=0.3u l=6u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire
XP2O PH2B PH2 VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire

* PHASE 2 LATE, NEITHER A1 NOR A3
XN2DA PH2D A1 VSSA VSSA sg13_hv_nmos w=0.4u l=3u ng=1 ; long, for slow edges and little crowbar current
XN2DB PH2D A3 VSSA VSSA sg13_hv_nmos w=0.4u l=3u ng=1 ; long, for slow edges and little crowbar current
XP2DA P2DS A1 VDDA VDDA sg13_hv_pmos w=1.6u l=2.4u ng=1 ; series pair, long, for slow edges and little crowbar current
XP2DB PH2D A3 P2DS VDDA sg13_hv_pmos w=1.6u l=2.4u ng=1 ; series pair, long, for slow edges and little crowbar current
XN2DO PH2DB PH2D VSSA VSSA sg13_hv_nmos w=0.3u l=6u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire
XP2DO PH2DB PH2D VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 ; weak, 10 to 30 ns edges on 80 fF of gates and wire

* WIRE LOADS
C1 A1N VSSA 2f ; estimated wire load
C2 A1 VSSA 2f ; estimated wire load
C3 A2N VSSA 2f ; estimated wire load
C4 A2 VSSA 2f ; estimated wire load
C5 A3N VSSA 2f ; estimated wire load
C6 A3 VSSA 2f ; estimated wire load
C7 N1S VSSA 1f ; estimated wire load
C8 N1DS VSSA 1f ; estimated wire load
C9 P2S VSSA 1f ; estimated wire load
C10 P2DS VSSA 1f ; estimated wire load
.ends
