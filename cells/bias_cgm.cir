.subckt bias_cgm VBP VBPC VBNC VBN IREF BIASOK VDDA VSSA
* CORE
XM1 VBN VBN VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 ; unit sink, diode sets VBN
XM2 VBP VBN SRC VSSA sg13_hv_nmos w=4u l=4u ng=4 ; four units against XM1
XR1 SRC VSSA VSSA rppd w=0.5u l=400u b=0 ; about 205 kOhm for 0.5 uA at tt
XM3 VBN VBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 ; unit source
XM4 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 ; unit source, diode sets VBP

* OUTPUTS
XM5 IREF VBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 ; unit source, 0.5 uA to the trim DAC
XM6 VBNC VBP VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1 ; quarter unit, 0.125 uA
XM7 VBNC VBNC VSSA VSSA sg13_hv_nmos w=0.3u l=40u ng=1 ; weak diode, VBNC about 1.3 V
XM8 VBPC VBN VSSA VSSA sg13_hv_nmos w=0.3u l=4u ng=1 ; narrowest copy, about 0.13 uA
XM9 VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.3u l=24u ng=1 ; weak diode, VBPC about VDDA - 1.45 V

* START-UP AND CURRENT DETECTOR
XM10 LOW VBN VDDA VDDA sg13_hv_pmos w=0.3u l=130u ng=1 ; weak pull-up, trips at about half the core current
XM11 LOW VBN VSSA VSSA sg13_hv_nmos w=0.5u l=4u ng=1 ; core copy against XM10
XM12 VBP LOW VSSA VSSA sg13_hv_nmos w=0.3u l=10u ng=1 ; start-up pull on VBP, off once LOW falls

* SUPPLY DETECTOR
XM13 TOP VBP VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1 ; limits the stack current
XM14 STACK STACK TOP TOP sg13_hv_pmos w=0.3u l=130u ng=1 ; near its zero-temperature point
XM15 STACK STACK VSSA VSSA sg13_hv_nmos w=0.3u l=180u ng=1 ; stack bottom
XM16 SHORT STACK VSSA VSSA sg13_hv_nmos w=0.3u l=180u ng=1 ; copy of XM15
XM17 SHORT VBP VDDA VDDA sg13_hv_pmos w=0.3u l=16u ng=1 ; threshold current

* BIASOK
XM18 NOR1 LOW VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1
XM19 BIASOK SHORT NOR1 VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1
XM20 BIASOK LOW VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1
XM21 BIASOK SHORT VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u ng=1

* WIRE LOADS
C1 VBN VSSA 5f ; estimated wire load
C2 VBP VSSA 5f ; estimated wire load
C3 SRC VSSA 3f ; estimated wire load
C4 LOW VSSA 2f ; estimated wire load
C5 STACK VSSA 2f ; estimated wire load
C6 SHORT VSSA 2f ; estimated wire load
C7 BIASOK VSSA 3f ; estimated wire load
.ends
