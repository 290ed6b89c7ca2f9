whole IP filtering with the calibration idle: 10, 5 and 40 kHz tones at 1 Vpp in turn
.include benches/whole_ip.inc
.include benches/time_steps_tone.inc

* EN stays low: the logic holds the mid code, the comparator never strobes and the input mux
* passes IN.
ren en 0 1k

* IN through 10 kOhm: 10 kHz from 100 us, 5 kHz from 0.55 ms, 40 kHz from 0.95 ms, each from zero
* phase at a zero crossing of the last. The 40 kHz tone comes last, when the power-up transient
* of the ladder has died away.
bsig ins 0 v = v(vrefs) + (time < 100u ? 0 : 0.5*(time < 0.55m ? sin(2*pi*10k*(time-100u))
+ : time < 0.95m ? sin(2*pi*5k*(time-0.55m)) : sin(2*pi*40k*(time-0.95m))))
rin ins in 10k

.control
save out in vdda#branch
tran 0.1u 1.35m 0 10n
set wr_singlescale
set wr_vecnames
wrdata filter.data v(out) v(in)
.endc
.end
