.subckt ls_up A Y VDDD VDDA VSSA
* INPUT INVERTER, VDDD
XMN0 AB A VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XMP0 AB A VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 ; weak hv PMOS at 1.08 V

* LATCH, VDDA
XMN1 Q A VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2 ; must win against XMP1 at 1.08 V gate drive
XMN2 QB AB VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2 ; must win against XMP2 at 1.08 V gate drive
XMP1 Q QB VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1 ; long, so the pull-down wins at ss and 3.6 V
XMP2 QB Q VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1 ; long, so the pull-down wins at ss and 3.6 V

* POWER-UP PRESET
* While VDDD is below the NMOS threshold neither pull-down acts, so the latch must not rely on
* them for its state. These couple Q to VDDA and QB to VSSA as VDDA ramps, which sets the A low state.
XCQ VDDA Q cap_cmim w=2u l=2u ; 6 fF, about twice the node's own capacitance
XCQB QB VSSA cap_cmim w=2u l=2u ; 6 fF, matches XCQ
C5 Q VSSA 0.3f ; bottom plate of XCQ

* OUTPUT INVERTER, VDDA
XMN3 Y Q VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
XMP3 Y Q VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1

* WIRE LOADS
C1 AB VSSA 2f ; estimated wire load
C2 Q VSSA 2f ; estimated wire load
C3 QB VSSA 2f ; estimated wire load
C4 Y VSSA 3f ; estimated wire load
.ends
