.subckt comp INP INN TRACK STROBE EN OUTP VBP VBN VDDA VSSA
* ENABLE
XMEN ENB EN VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum inverter, drives a few gates
XMENP ENB EN VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; minimum inverter, drives a few gates

* INPUT TRACK AND HOLD
* The inputs follow INP and INN only while TRACK and EN are high and hold from TRACK's fall, so
* the preamplifier sees OUT as it stood when the converter sampled it, and OUT carries no
* comparator load while the switches are open. Both sides are built alike, so their charge
* injection is common mode.
XTN1 TRB TRACK TN VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak, so the switches close over tens of ns and kick INP and INN less
XTN2 TN EN VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak, so the switches close over tens of ns and kick INP and INN less
XTP1 TRB TRACK VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 ; weak, so the switches open over tens of ns and kick INP and INN less
XTP2 TRB EN VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 ; weak, so the switches open over tens of ns and kick INP and INN less
XCTRB TRB VSSA cap_cmim w=5.1u l=5.1u ; 40 fF sets the TRB edge
XTI1 TR TRB VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak, so TR moves as slowly as TRB
XTI2 TR TRB VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 ; weak, so TR moves as slowly as TRB
XCTR TR VSSA cap_cmim w=5.1u l=5.1u ; 40 fF sets the TR edge
XSP1 INP TR HP VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, the PMOS of equal size cancels most of its charge
XSP2 INP TRB HP VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 ; same gate as XSP1, so their overlap charges cancel
XSN1 INN TR HN VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, the PMOS of equal size cancels most of its charge
XSN2 INN TRB HN VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 ; same gate as XSN1, so their overlap charges cancel
XCHP HP VSSA cap_cmim w=13u l=13u ; 0.25 pF beside the pair's gate, holds against the preamplifier's kickback
XCHN HN VSSA cap_cmim w=13u l=13u ; 0.25 pF beside the pair's gate, holds against the preamplifier's kickback
XHP HP ENB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, clears HP while EN is low, so it never floats
XHN HN ENB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, clears HN while EN is low, so it never floats

* PREAMPLIFIER TAIL, ON WITH EN
XMSW SW ENB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; open while EN is low, so no current flows
XMT TAIL VBP SW VDDA sg13_hv_pmos w=1u l=4u ng=1 ; half unit, 0.25 uA
XMTL TAIL ENB VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; holds the tail at VSSA while EN is low, so it never floats; the pair's well then charges in about 3 us after EN

* PREAMPLIFIER
* The diode loads carry cross-coupled devices of 0.7 times their width, so the differential load
* is 0.18 of the loads' conductance and the gain is about 21. The gain is a ratio of like devices
* and holds at every corner. The loads' gate area sets a time constant of about 6 us, so a
* decision follows the held input over several periods, and a trim step settles long before the
* end of its wait.
XM1 DM HP TAIL TAIL sg13_hv_pmos w=20u l=11u ng=4 ; 220 um2, 0.43 mV pair sigma sets the offset
XM2 DP HN TAIL TAIL sg13_hv_pmos w=20u l=11u ng=4 ; 220 um2, 0.43 mV pair sigma sets the offset
XML1 DM DM VSSA VSSA sg13_hv_nmos w=1u l=120u ng=1 ; long, so the loads' gm is a third of the pair's and their offset counts a third
XML2 DP DP VSSA VSSA sg13_hv_nmos w=1u l=120u ng=1 ; long, so the loads' gm is a third of the pair's and their offset counts a third
XMX1 DM DP VSSA VSSA sg13_hv_nmos w=0.7u l=120u ng=1 ; 0.7 of XML1 sets the gain, far enough below 1 that mismatch cannot latch the load
XMX2 DP DM VSSA VSSA sg13_hv_nmos w=0.7u l=120u ng=1 ; 0.7 of XML2 sets the gain, far enough below 1 that mismatch cannot latch the load

* STROBE GATING
* The latch evaluates while STROBE and EN are high. The gate is weak and loaded, so CKB takes
* several ns to fall and the latch leaves reset gently.
XNG1 CKB STROBE NG VSSA sg13_hv_nmos w=0.3u l=2u ng=1 ; weak, so CKB falls over several ns
XNG2 NG EN VSSA VSSA sg13_hv_nmos w=0.3u l=2u ng=1 ; weak, so CKB falls over several ns
XPG1 CKB STROBE VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 ; weak, so CKB rises over several ns
XPG2 CKB EN VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 ; weak, so CKB rises over several ns
XCCKB CKB VSSA cap_cmim w=5.1u l=5.1u ; 40 fF sets the CKB edge

* LATCH CURRENT
* The latch has its own mirror leg from VBN, filtered at the source's gate, so a strobe reaches
* neither VBP nor VBN. The source feeds the latch's tail directly and conducts while EN is high.
* In reset XLC sinks its current and holds the tail near VSSA, so the tail has a level in every
* state and no switch opens in series with the source. With a switch pair steering the source
* between the tail and VSSA, its drain floated while the pair changed over, and the comp_int4
* transient stopped there.
XLN LN VBN VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; one VBN unit, 0.5 uA into the leg
XLE LG EN LN VSSA sg13_hv_nmos w=1u l=0.45u ng=1 ; opens the leg while EN is low, small beside its 0.5 uA
XLB LG LG VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 ; one VBP unit as a diode, so the source mirrors it as VBP's devices do
XLO LG EN VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 ; minimum, holds LG at VDDA while EN is low, so the source is off
XCLG LG VDDA cap_cmim w=18u l=18u ; 0.5 pF with the diode's 200 kOhm, the source's gate filter
XLI LS LG VDDA VDDA sg13_hv_pmos w=12u l=4u ng=6 ; six units, 3 uA limits the regeneration and charges the tail within 200 ns at ss

* DYNAMIC LATCH, PMOS INPUT
* The tail carries the latch pair and 20 fF, each internal node 20 fF, and every node is held
* near VSSA in reset. A regeneration then takes tens of ns, so the simulator follows it over many
* time steps.
XLC LS CKB VSSA VSSA sg13_hv_nmos w=0.5u l=4u ng=1 ; sinks the source's 3 uA in reset about 0.1 V above VSSA, weak so its fall takes tens of ns and kicks the preamplifier less
XCLS LS VSSA cap_cmim w=3.6u l=3.6u ; 20 fF beside the latch pair's own 150 fF, the tail rises over tens of ns
XL1 X1 DP LS LS sg13_hv_pmos w=4u l=2u ng=1 ; 8 um2, 2.3 mV pair sigma, divided by the preamplifier gain
XL2 X2 DM LS LS sg13_hv_pmos w=4u l=2u ng=1 ; 8 um2, 2.3 mV pair sigma, divided by the preamplifier gain
XL3 OA OB X1 LS sg13_hv_pmos w=2u l=1u ng=1 ; 2 um2, its offset is divided by the preamplifier gain
XL4 OB OA X2 LS sg13_hv_pmos w=2u l=1u ng=1 ; 2 um2, its offset is divided by the preamplifier gain
XL5 OA OB VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 ; 1 um2, its offset is divided by the preamplifier gain
XL6 OB OA VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 ; 1 um2, its offset is divided by the preamplifier gain
XR1 OA CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, OA reaches only the buffer
XR2 OB CKB VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, OB reaches only the buffer
XR3 X1 CKB VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak like XLC, so X1 falls slowly under the latch pair
XR4 X2 CKB VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; weak like XLC, so X2 falls slowly under the latch pair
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
* that floats while it holds. Reset of the dynamic latch leaves SA and SB high, so the decision
* stays through the logic's CLK edge.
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
XO1 OUTB Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum load on Q
XO2 OUTB Q VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 ; minimum load on Q
XO3 OUTP OUTB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives the level shifter
XO4 OUTP OUTB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; drives the level shifter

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
C22 HP VSSA 3f ; estimated wire load
C23 HN VSSA 3f ; estimated wire load
C27 LG VSSA 2f ; estimated wire load
.ends
