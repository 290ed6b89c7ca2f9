sw_tg on-resistance
x1 a b ph phb vdda 0 sw_tg
vdd vdda 0 {vdd}
vph ph 0 {vdd}
vphb phb 0 0
va a 0 {vdd/2}
ib b 0 1u
.control
op
let r = (v(a)-v(b))/1u/1000
echo "ron_kohm = $&r"
.endc
.end
