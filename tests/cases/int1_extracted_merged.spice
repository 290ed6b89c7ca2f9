* int1, extracted by the project, with parallel fingers merged
* int1
.subckt int1 IN X1 VREF PH1 FOLDA FOLDB VDDA VSSA
X0 FOLDA VREF xota_tail xota_tail sg13_hv_pmos w=10u l=1u m=22 ad=2.03636e-12 as=3.4e-12 pd=1.13164e-05
+ ps=2.068e-05 pre_layout=0
X22 xota_tail vg FOLDB xota_tail sg13_hv_pmos w=10u l=1u m=22 ad=3.4e-12 as=1.9e-12 pd=2.068e-05 ps=1.038e-05 pre_layout=0
X43 X1 PH1 vg VDDA sg13_hv_pmos w=1u l=0.4u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 pre_layout=0
X5 vg X1 cap_cmim w=16u l=16u
Cw0 FOLDA vg 4.46e-16
.ends int1
