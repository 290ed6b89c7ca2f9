.subckt sw_tg A B PH PHB VDDA VSSA
XMN A PH B VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; small for charge injection, 10 kOhm worst at ss with the PMOS
XMP A PHB B VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS for a flat on-resistance over VREF +-0.7 V
C1 A VSSA 1f ; estimated wire load
C2 B VSSA 1f ; estimated wire load
.ends
