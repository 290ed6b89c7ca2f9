kit hv PMOS with m=22 against its 22 fingers, as Magic merges a half of OTA1's input pair
xmerged dm gm s s sg13_hv_pmos w=10u l=1u m=22 ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf1 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf2 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf3 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf4 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf5 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf6 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf7 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf8 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf9 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf10 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf11 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf12 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf13 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf14 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf15 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf16 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf17 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf18 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf19 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf20 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf21 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
xf22 df gf s s sg13_hv_pmos w=10u l=1u ad=1.9p as=3.4p pd=10.38u ps=20.68u pre_layout=0
vs s 0 {vdd}
vgm gm 0 {vdd-1} ac 1
vgf gf 0 {vdd-1} ac 1
vdm dm 0 {vdd/2}
vdf df 0 {vdd/2}

.control
op
let id_merged_ua = 1e6*i(vdm)
let id_fingers_ua = 1e6*i(vdf)
let id_ratio = i(vdm)/i(vdf)
echo "id_merged_ua = $&id_merged_ua"
echo "id_fingers_ua = $&id_fingers_ua"
echo "id_ratio = $&id_ratio"
ac lin 1 1meg 1meg
let cg_ratio = imag(i(vgm))/imag(i(vgf))
echo "cg_ratio = $&cg_ratio"
.endc
.end
