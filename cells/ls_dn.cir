.subckt ls_dn A Y VDDD VDDA VSSA
* Both stages run from VDDD. A high (VDDA) holds XMP1 off because its gate is above its source.
XMN1 AB A VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP1 AB A VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 ; weak hv PMOS at 1.08 V
XMN2 Y AB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP2 Y AB VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 ; weak hv PMOS at 1.08 V

* WIRE LOADS
C1 AB VSSA 2f ; estimated wire load
C2 Y VSSA 3f ; estimated wire load
.ends
