clkgen non-overlap, early-to-late delay and supply current
xcg clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda 0 clkgen
xls clk clka vddd vddls 0 ls_up
vdda vdda 0 {vdd}
vddls vddls 0 {vdd}
vddd vddd 0 {vddd}

* 500 kHz CLOCK, 5 ns EDGES THROUGH 1 kOHM
vclk src 0 pulse(0 {vddd} 0.5u 5n 5n 995n 2u)
rclk src clk 1k

* SWITCH GATES AND WIRE
cph1 ph1 0 80f
cph1b ph1b 0 80f
cph1d ph1d 0 80f
cph1db ph1db 0 80f
cph2 ph2 0 80f
cph2b ph2b 0 80f
cph2d ph2d 0 80f
cph2db ph2db 0 80f

.tran 0.5n 4.8u
.control
save v(vdda) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) i(vdda)
run
let vh=0.5*v(vdda)[0]

* second period: CLKA rises near 2.5 us and falls near 3.5 us
meas tran p1_on_a when v(ph1)=vh rise=1 td=2.4u
meas tran p1_on_b when v(ph1b)=vh fall=1 td=2.4u
meas tran p1_on_c when v(ph1d)=vh rise=1 td=2.4u
meas tran p1_on_d when v(ph1db)=vh fall=1 td=2.4u
meas tran p2_off_a when v(ph2)=vh fall=1 td=2.4u
meas tran p2_off_b when v(ph2b)=vh rise=1 td=2.4u
meas tran p2_off_c when v(ph2d)=vh fall=1 td=2.4u
meas tran p2_off_d when v(ph2db)=vh rise=1 td=2.4u
meas tran p1_off_a when v(ph1)=vh fall=1 td=3.4u
meas tran p1_off_b when v(ph1b)=vh rise=1 td=3.4u
meas tran p1_off_c when v(ph1d)=vh fall=1 td=3.4u
meas tran p1_off_d when v(ph1db)=vh rise=1 td=3.4u
meas tran p2_on_a when v(ph2)=vh rise=1 td=3.4u
meas tran p2_on_b when v(ph2b)=vh fall=1 td=3.4u
meas tran p2_on_c when v(ph2d)=vh rise=1 td=3.4u
meas tran p2_on_d when v(ph2db)=vh fall=1 td=3.4u
meas tran iavg avg i(vdda) from=2.5u to=4.5u

let p1_on=vector(4)
let p1_on[0]=p1_on_a
let p1_on[1]=p1_on_b
let p1_on[2]=p1_on_c
let p1_on[3]=p1_on_d
let p2_on=vector(4)
let p2_on[0]=p2_on_a
let p2_on[1]=p2_on_b
let p2_on[2]=p2_on_c
let p2_on[3]=p2_on_d
let p1_off=vector(4)
let p1_off[0]=p1_off_a
let p1_off[1]=p1_off_b
let p1_off[2]=p1_off_c
let p1_off[3]=p1_off_d
let p2_off=vector(4)
let p2_off[0]=p2_off_a
let p2_off[1]=p2_off_b
let p2_off[2]=p2_off_c
let p2_off[3]=p2_off_d

* gaps between one family's last edge off and the other's first edge on
let gap_21=vecmin(p1_on)-vecmax(p2_off)
let gap_12=vecmin(p2_on)-vecmax(p1_off)
let nonoverlap_ns=1e9*gap_21
if gap_12 < gap_21
  let nonoverlap_ns=1e9*gap_12
end

* late phase against early phase, falling edges of the true phases and rising edges of the complements
let lag=vector(4)
let lag[0]=p1_off_c-p1_off_a
let lag[1]=p1_off_d-p1_off_b
let lag[2]=p2_off_c-p2_off_a
let lag[3]=p2_off_d-p2_off_b
let early_late_ns=1e9*vecmin(lag)

* complement skew at each edge
let skew=vector(8)
let skew[0]=abs(p1_on_a-p1_on_b)
let skew[1]=abs(p1_on_c-p1_on_d)
let skew[2]=abs(p1_off_a-p1_off_b)
let skew[3]=abs(p1_off_c-p1_off_d)
let skew[4]=abs(p2_on_a-p2_on_b)
let skew[5]=abs(p2_on_c-p2_on_d)
let skew[6]=abs(p2_off_a-p2_off_b)
let skew[7]=abs(p2_off_c-p2_off_d)
let skew_ns=1e9*vecmax(skew)
let idd_ua=-1e6*iavg
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_late_ns = $&early_late_ns"
echo "skew_ns = $&skew_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
