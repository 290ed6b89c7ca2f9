comp behind the real int4: trip point against OUT at the strobe, VREF through 1 kOhm
.include spice/int4.spice

* The comparator sees OUT as the calibration does: int4 holds OUT in PH1 and integrates in PH2,
* the converter tracks OUT through 1 kOhm into 5 pF, VREF comes through 1 kOhm, and the
* comparator's input switches and strobes kick both. X3, int3's output, comes from a source that
* ramps slowly up and back down across VREF; int4 is a lossy integrator with a DC gain of 1 from
* X3, so OUT follows X3 and crosses the trip point on the way up and on the way down.
* benches/post.py reads the decisions against OUT - VREF at each strobe.

* Trapezoidal integration, KLU, a 20 ns step cap and the strobe guide after each CLK edge. OUT
* ramps slowly and no OTA slews; the calibration decks keep 10 ns, which two of their mismatch
* runs needed, while these runs have no mismatch and completed with 20 ns at tt, ss and ff.
.option method=trap klu
.include benches/time_steps_strobe.inc

* SUPPLY, REFERENCE, BIAS, 20 us ramp
vdda vdda 0 pwl(0 0 20u {vdd})
vrefs vrefs 0 pwl(0 0 20u {vdd/2})
rref vrefs vref 1k
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
xdac iref iref 0 0 sg13_hv_nmos w=1u l=4u

* CLOCK PHASES from the real clock generator, CLK at VDDA level, 5 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clks clka 1k
xclk clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda 0 clkgen

* int4 with its integrator reset released
vrstb rstb 0 pwl(0 0 20u {vdd})
xint4 x3 out vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db 0 rstb vbp vbpc vbnc vbn vdda 0 int4

* X3: -6 mV from VREF to 150 us, up to +6 mV at 550 us, held to 570 us, down to -6 mV at 970 us
* (30 mV/ms, 0.06 mV a strobe). OUT sits 1.6 mV (tt) to 2.8 mV (ff) above X3 from charge
* injection, and the ramps span that with room to spare.
vx3 x3s 0 pwl(0 0 20u {vdd/2} 20.1u {vdd/2-6m} 150u {vdd/2-6m} 550u {vdd/2+6m} 570u {vdd/2+6m}
+ 970u {vdd/2-6m})
rx3 x3s x3 100

* COMPARATOR, enabled once the supply is up; it tracks in PH1 and evaluates in PH2
ven en 0 pwl(0 0 20u {vdd})
xcomp out vref ph1 ph2 en cmpa vbp vbn vdda 0 comp
ccmpa cmpa 0 10f

* WIRE LOADS, as in sieve_core
cw_vref vref 0 200f
cw_out out 0 100f
cw_ph1 ph1 0 80f
cw_ph1b ph1b 0 80f
cw_ph1d ph1d 0 80f
cw_ph1db ph1db 0 80f
cw_ph2 ph2 0 80f
cw_ph2b ph2b 0 80f
cw_ph2d ph2d 0 80f
cw_ph2db ph2db 0 80f

* CONVERTER: 5 pF behind 1 kOhm, tracking from 300 ns after CLK rises to 20 ns before it falls,
* once every 10 us, as in benches/whole_ip.inc
vtrack track 0 pulse(0 1 1.3u 5n 5n 0.675u 10u)
rconv out convin 1k
sconv convin sample track 0 converter
csample sample 0 5p
.model converter sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
save out vref cmpa ph1
tran 0.1u 980u 0 20n
set wr_singlescale
set wr_vecnames
wrdata comp_int4.data v(out) v(vref) v(cmpa) v(ph1)
.endc
.end
