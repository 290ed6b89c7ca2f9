sw_tg on-resistance over the signal range
x1 a b ph phb vdda 0 sw_tg
vdd vdda 0 {vdd}
vph phs 0 {vdd}
rph phs ph 1k
vphb phbs 0 0
rphb phbs phb 1k
vsw sw 0 0
ba a 0 v='vdd/2+v(sw)'
ib b 0 1u
.control
dc vsw -0.7 0.7 0.02
let ron = (v(a)-v(b))/1u/1000
let ron_kohm = vecmax(ron)
let ron_mid_kohm = ron[35]
echo "ron_kohm = $&ron_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
.endc
.end
