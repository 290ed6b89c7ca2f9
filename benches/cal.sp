whole IP: power-up calibration with IN at the reference
.include benches/whole_ip.inc
.include benches/time_steps_quiet.inc
.include benches/time_steps_window.inc

* The comparator strobes from CAL's rise to DONE (957 us at every corner in CI), so the window
* guide runs from the start to 970 us.
.param window_from=0 window_periods=485

* The converter holds OUT once a period, so the residual is read from 20 holds in 40 us.
.param conv_period=2u

* ENABLE 20 us after the ramp, 5 ns edge through 1 kOhm
ven ens 0 pwl(0 0 {tramp+20u} 0 {tramp+20.005u} {vddd})
ren ens en 1k

* IN at the reference, then 20 mV above it from 1040 us, right after the residual window that
* follows DONE, to show the path handed back. The hand-back is read 160 to 180 us after the step,
* and the run ends 5 us later.
vins ins 0 pwl(0 0 {tramp} {vdd/2} 1040u {vdd/2} 1040.1u {vdd/2+20m})
rin ins in 10k

.control
save out vref in done en xdut.biasok xdut.int_reset xdut.cal xdut.cmp xdut.xcore.ph1 sample track
tran 0.1u 1.225m 0 10n
set wr_singlescale
set wr_vecnames
wrdata cal.data v(out) v(vref) v(in) v(done) v(en) v(xdut.biasok) v(xdut.int_reset) v(xdut.cal) v(xdut.cmp) v(xdut.xcore.ph1) v(sample)
+ v(track)
.endc
.end
