.subckt sw_tg A B PH PHB VDDA VSSA
XMN A PH B VSSA sg13_hv_nmos w=2u l=0.45u ng=1 ; minimum l for charge injection
XMP A PHB B VDDA sg13_hv_pmos w=4u l=0.4u ng=1 ; twice the NMOS for a flat on-resistance at mid-rail
.ends
