whole IP: power-up calibration, then a 5 kHz tone at 1 Vpp for the model's comparison
.include benches/whole_ip.inc

bsig ins 0 v = v(vrefs) + (time < 200u ? 0 : 0.5*sin(2*pi*5k*time))
rin ins in 10k

.control
save out in done
tran 0.1u 1.6m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata model_gain.data v(out) v(in) v(done)
.endc
.end
