whole IP: EN high through a 1 ms supply ramp, the power-up calibration, then a 10 kHz tone at 1 Vpp
.include benches/whole_ip.inc
.include benches/time_steps_quiet.inc
.include benches/time_steps_window.inc
.include benches/time_steps_tone_from.inc

* The supplies and the reference take 1 ms to rise, and EN is tied high from the start, so the
* logic leaves reset only when its supply and BIASOK allow, and calibrates while nothing settles
* but the circuit itself. This overrides the harness's 100 us ramp.
.param tramp=1m

* The comparator strobes from CAL's rise, a few cycles after BIASOK (825 us at tt in CI), to
* DONE (1663 us), and the window guide runs from the start to 1680 us.
.param window_from=0 window_periods=840

* The converter holds OUT once a period, as the converter that OUT serves does, so the residual
* after the trim is read from 20 holds in 40 us.
.param conv_period=2u

* ENABLE rises with the logic supply, through 1 kOhm
ven ens 0 pwl(0 0 {tramp} {vddd})
ren ens en 1k

* IN through 10 kOhm: at the reference until tone_from, 37 us after the residual window that
* follows DONE at tt, then a 10 kHz tone at 1 Vpp from zero phase, with the tone guide from then on.
* The measurement fails if the residual window reaches the tone.
.param tone_from=1.78m
bsig ins 0 v = v(vrefs) + (time < {tone_from} ? 0 : 0.5*sin(2*pi*10k*(time-{tone_from})))
rin ins in 10k

* The gain and the supply current are read over one period of the tone from 250 us after it
* starts (benches/post.py).
.control
save out in vref done en xdut.biasok sample track vdda#branch
tran 0.1u 2.13m 0 10n
meas tran iavg avg vdda#branch from=2.03m to=2.13m
let idd = -iavg*1e6
echo "idd_ua = $&idd"
set wr_singlescale
set wr_vecnames
wrdata response.data v(out) v(in) v(vref) v(done) v(en) v(xdut.biasok) v(sample) v(track)
.endc
.end
