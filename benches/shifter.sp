ls_up and ls_dn delay and static current
xup a_up y_up vddd vdda 0 ls_up
xdn a_dn y_dn vddd vdda 0 ls_dn
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* INPUTS, 5 ns EDGES THROUGH 1 kOHM
vin_up src_up 0 pulse(0 {vddd} 1u 5n 5n 2u 4u)
rin_up src_up a_up 1k
vin_dn src_dn 0 pulse(0 {vdd} 1u 5n 5n 2u 4u)
rin_dn src_dn a_dn 1k

* LOADS
cy_up y_up 0 50f
cy_dn y_dn 0 20f

.tran 1n 6u
.control
save v(vdda) v(vddd) v(a_up) v(y_up) v(a_dn) v(y_dn) i(vdda) i(vddd)
run
let vup_in=0.5*v(vddd)[0]
let vup_out=0.5*v(vdda)[0]
meas tran up_in_r when v(a_up)=vup_in rise=1
meas tran up_out_r when v(y_up)=vup_out rise=1
meas tran up_in_f when v(a_up)=vup_in fall=1
meas tran up_out_f when v(y_up)=vup_out fall=1
meas tran dn_in_r when v(a_dn)=vup_out rise=1
meas tran dn_out_r when v(y_dn)=vup_in rise=1
meas tran dn_in_f when v(a_dn)=vup_out fall=1
meas tran dn_out_f when v(y_dn)=vup_in fall=1

* quiescent current with the inputs high (2.5 us) and low (5.5 us)
meas tran ia_high avg i(vdda) from=2.5u to=2.9u
meas tran id_high avg i(vddd) from=2.5u to=2.9u
meas tran ia_low avg i(vdda) from=5.5u to=5.9u
meas tran id_low avg i(vddd) from=5.5u to=5.9u

let up_delay_ns=1e9*(up_out_r-up_in_r)
if up_out_f-up_in_f > up_out_r-up_in_r
  let up_delay_ns=1e9*(up_out_f-up_in_f)
end
let dn_delay_ns=1e9*(dn_out_r-dn_in_r)
if dn_out_f-dn_in_f > dn_out_r-dn_in_r
  let dn_delay_ns=1e9*(dn_out_f-dn_in_f)
end
let idd_na=1e9*(abs(ia_high)+abs(id_high))
if abs(ia_low)+abs(id_low) > abs(ia_high)+abs(id_high)
  let idd_na=1e9*(abs(ia_low)+abs(id_low))
end
echo "up_delay_ns = $&up_delay_ns"
echo "dn_delay_ns = $&dn_delay_ns"
echo "idd_na = $&idd_na"
.endc
.end
