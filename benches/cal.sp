whole IP: power-up calibration with IN at the reference
.include benches/whole_ip.inc

* ENABLE 20 us after the ramp, 5 ns edge through 1 kOhm
ven ens 0 pwl(0 0 {tramp+20u} 0 {tramp+20.005u} {vddd})
ren ens en 1k

vins ins 0 pwl(0 0 {tramp} {vdd/2})
rin ins in 10k

.control
save out vref done en xdut.biasok xdut.int_reset
tran 0.1u 1m 0 10n
set wr_singlescale
set wr_vecnames
wrdata cal.data v(out) v(vref) v(done) v(en) v(xdut.biasok) v(xdut.int_reset)
.endc
.end
