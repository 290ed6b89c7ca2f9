.subckt inv_hv A Y VDDA VSSA
XMN Y A VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum device, drives a few switch gates
XMP Y A VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; twice the NMOS for balanced edges
C1 Y VSSA 5f ; estimated wire load
.ends
