whole IP: power-up calibration with IN at the reference
.include benches/whole_ip.inc
.include benches/time_steps_quiet.inc
.include benches/time_steps_window.inc

* The comparator strobes from CAL's rise to DONE (947 us), so the window guide runs from the
* start to 960 us.
.param window_from=0 window_periods=480

* The converter holds OUT once a period, so the residual is read from 20 holds in 40 us.
.param conv_period=2u

* ENABLE 10 us after the ramp, 5 ns edge through 1 kOhm. BIASOK rose 82 to 97 us after the start
* at tt, ss and ff (doc/attempts/whole_ip_transient.md, attempt 16).
ven ens 0 pwl(0 0 {tramp+10u} 0 {tramp+10.005u} {vddd})
ren ens en 1k

* IN at the reference, then 20 mV above it from 1030 us, right after the residual window that
* follows DONE, to show the path handed back. The hand-back is read 160 to 180 us after the step,
* and the run ends 5 us later.
vins ins 0 pwl(0 0 {tramp} {vdd/2} 1030u {vdd/2} 1030.1u {vdd/2+20m})
rin ins in 10k

* IN sits at VREF and the OTAs never slew, so the step limit between the guide's windows is
* 20 ns. The decks with a tone keep 10 ns, since a folding node there comes back from its slew
* within 70 ns.
.control
save out vref in done en xdut.biasok xdut.int_reset xdut.cal xdut.cmp xdut.xcore.ph1 sample track
tran 0.1u 1.215m 0 20n
set wr_singlescale
set wr_vecnames
wrdata cal.data v(out) v(vref) v(in) v(done) v(en) v(xdut.biasok) v(xdut.int_reset) v(xdut.cal) v(xdut.cmp) v(xdut.xcore.ph1) v(sample)
+ v(track)
.endc
.end
