whole IP: power-up calibration with EN high through a 1 ms supply ramp
.include benches/whole_ip.inc
.include benches/time_steps_quiet.inc
.include benches/time_steps_window.inc

* The comparator strobes from CAL's rise, a few cycles after BIASOK (825 us at tt in CI), to
* DONE (1663 us), and the window guide runs from the start to 1680 us.
.param window_from=0 window_periods=840

* The supplies and the reference take 1 ms to rise, and EN is tied high from the start, so the
* logic leaves reset only when its supply and BIASOK allow, and calibrates while nothing settles
* but the circuit itself. This overrides the harness's 100 us ramp.
.param tramp=1m

* The converter holds OUT once a period, so the residual is read from 20 holds in 40 us.
.param conv_period=2u

* ENABLE rises with the logic supply, through 1 kOhm
ven ens 0 pwl(0 0 {tramp} {vddd})
ren ens en 1k

* IN at the reference
vins ins 0 pwl(0 0 {tramp} {vdd/2})
rin ins in 10k

* The run ends 1.77 ms in: BIASOK rose at 825 us and DONE 838 us later at tt (CI run of commit
* 5ce33cc), so the residual window ends at 1.743 ms; the measurement fails if a run ends before it.
.control
save out vref done en xdut.biasok sample track
tran 0.1u 1.77m 0 10n
set wr_singlescale
set wr_vecnames
wrdata cal_ramp.data v(out) v(vref) v(done) v(en) v(xdut.biasok) v(sample) v(track)
.endc
.end
