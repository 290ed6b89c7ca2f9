* Typed out by tools/dacgen.py; edit the generator.
.subckt trim_dac IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL FOLDA FOLDB VDDA VSSA
* REFERENCE DIVIDER
* Each stage divides by a count of equal fingers, so the unit current keeps 1/30 of IREF
* at every corner.
XMR IREF IREF VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; VBN unit, takes the 0.5 uA reference
XMH0 H0 IREF VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; lower half of a two-unit stack, 0.25 uA
XMH1 PG IREF H0 VSSA sg13_hv_nmos w=1u l=4u ng=1 ; upper half of the stack
XMP PG PG VDDA VDDA sg13_hv_pmos w=3u l=4u ng=3 ; three diode fingers, 83 nA each
XMPO NG PG VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 ; one finger, a third of the stack current
XMN NG NG VSSA VSSA sg13_hv_nmos w=10u l=8u ng=5 ; five diode units, 17 nA each: the step at OUT is 1.1 mV at -40 C
* CODE COMPLEMENTS
XIN4 CODE4B CODE4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load
XIP4 CODE4B CODE4 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS
XIN3 CODE3B CODE3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load
XIP3 CODE3B CODE3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS
XIN2 CODE2B CODE2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load
XIP2 CODE2B CODE2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS
XIN1 CODE1B CODE1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load
XIP1 CODE1B CODE1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS
XIN0 CODE0B CODE0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum inverter, static load
XIP0 CODE0B CODE0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS
* BINARY WEIGHTS
XU4 D4 NG VSSA VSSA sg13_hv_nmos w=32u l=8u ng=16 ; 16 units, 256 um2 keeps the MSB step within 0.3 LSB sigma
XU3 D3 NG VSSA VSSA sg13_hv_nmos w=16u l=8u ng=8 ; 8 units
XU2 D2 NG VSSA VSSA sg13_hv_nmos w=8u l=8u ng=4 ; 4 units
XU1 D1 NG VSSA VSSA sg13_hv_nmos w=4u l=8u ng=2 ; 2 units
XU0 D0 NG VSSA VSSA sg13_hv_nmos w=2u l=8u ng=1 ; 1 unit
* STEERING SWITCHES
XSA4 D4 CODE4 FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA
XSB4 D4 CODE4B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB
XSA3 D3 CODE3 FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA
XSB3 D3 CODE3B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB
XSA2 D2 CODE2 FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA
XSB2 D2 CODE2B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB
XSA1 D1 CODE1 FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA
XSB1 D1 CODE1B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB
XSA0 D0 CODE0 FOLDA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit high pulls from FOLDA
XSB0 D0 CODE0B FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; bit low pulls from FOLDB
* MID-CODE AND HALF-STEP CELLS
XUZ FOLDB NG VSSA VSSA sg13_hv_nmos w=2u l=8u ng=1 ; one unit always on FOLDB centres code 16
XUH DH NG VSSA VSSA sg13_hv_nmos w=2u l=8u ng=1 ; one unit on FOLDB is half a code step
XSH DH CAL FOLDB VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; half step only while CAL is high
* WIRE LOADS
C1 IREF VSSA 5f ; estimated wire load
C2 H0 VSSA 1f ; estimated wire load
C3 PG VSSA 5f ; estimated wire load
C4 NG VSSA 20f ; estimated wire load
C5 D0 VSSA 2f ; estimated wire load
C6 D1 VSSA 2f ; estimated wire load
C7 D2 VSSA 2f ; estimated wire load
C8 D3 VSSA 2f ; estimated wire load
C9 D4 VSSA 2f ; estimated wire load
C10 DH VSSA 2f ; estimated wire load
C11 CODE0B VSSA 3f ; estimated wire load
C12 CODE1B VSSA 3f ; estimated wire load
C13 CODE2B VSSA 3f ; estimated wire load
C14 CODE3B VSSA 3f ; estimated wire load
C15 CODE4B VSSA 3f ; estimated wire load
C16 FOLDA VSSA 5f ; estimated wire load
C17 FOLDB VSSA 5f ; estimated wire load
.ends
