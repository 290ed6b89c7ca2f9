whole IP: a 5 kHz tone at 1 Vpp through the filter, for the model's comparison
.include benches/whole_ip.inc
.include benches/time_steps_tone.inc

* EN stays low: the logic holds the mid code and the input mux passes IN, so the gain needs no
* calibration run.
ren en 0 1k

bsig ins 0 v = v(vrefs) + (time < 100u ? 0 : 0.5*sin(2*pi*5k*time))
rin ins in 10k

.control
save out in
tran 0.1u 0.55m 0 10n
set wr_singlescale
set wr_vecnames
wrdata model_gain.data v(out) v(in)
.endc
.end
