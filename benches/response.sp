whole IP: power-up calibration, then 10, 5 and 40 kHz tones at 1 Vpp
.include benches/whole_ip.inc

* ENABLE 20 us after the ramp, 5 ns edge through 1 kOhm
ven ens 0 pwl(0 0 30u 0 30.005u {vddd})
ren ens en 1k

* IN through 10 kOhm: 10 kHz until 1.3 ms, 5 kHz until 1.8 ms, then 40 kHz, each from zero phase.
* The input mux holds IN off the ladder while CAL is high.
bsig ins 0 v = v(vrefs) + (time < 100u ? 0 : 0.5*(time < 1.3m ? sin(2*pi*10k*time)
+ : time < 1.8m ? sin(2*pi*5k*(time-1.3m)) : sin(2*pi*40k*(time-1.8m))))
rin ins in 10k

.control
save out in vref done en vdda#branch
tran 0.1u 2.1m 0 10n
meas tran iavg avg vdda#branch from=1.2m to=1.3m
let idd = -iavg*1e6
echo "idd_ua = $&idd"
set wr_singlescale
set wr_vecnames
wrdata response.data v(out) v(in) v(vref) v(done)
.endc
.end
