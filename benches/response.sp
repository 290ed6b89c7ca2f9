whole IP: supply ramp, enable, power-up calibration, then a 10 kHz tone at 1 Vpp
.include benches/whole_ip.inc
.include benches/time_steps_tone.inc
.include benches/time_steps_window.inc

* The comparator strobes until DONE (957 us in CI), so the window guide runs to 970 us.
.param window_from=0 window_periods=485

* ENABLE 20 us after the ramp, 5 ns edge through 1 kOhm
ven ens 0 pwl(0 0 {tramp+20u} 0 {tramp+20.005u} {vddd})
ren ens en 1k

* IN through 10 kOhm. The input mux holds IN off the ladder while CAL is high, so the tone
* reaches the ladder when DONE rises.
bsig ins 0 v = v(vrefs) + (time < {tramp} ? 0 : 0.5*sin(2*pi*10k*(time-{tramp})))
rin ins in 10k

.control
save out in vref done vdda#branch
tran 0.1u 1.31m 0 10n
meas tran iavg avg vdda#branch from=1.21m to=1.31m
let idd = -iavg*1e6
echo "idd_ua = $&idd"
set wr_singlescale
set wr_vecnames
wrdata response.data v(out) v(in) v(done)
.endc
.end
