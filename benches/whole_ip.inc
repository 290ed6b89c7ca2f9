* Whole-IP harness shared by the response, filter, cal and model_gain decks: supplies, reference,
* clock, the device under test and the converter that loads OUT. int1 is a cell of the sign-off
* configuration, simulated from its extracted layout.
.include spice/int2.spice
.include spice/int3.spice
.include spice/int4.spice
.include spice/sieve_core.spice
.include spice/sar_cal.spice
.include spice/sieve.spice

* A 100 us supply ramp, as real supplies take: with 10 us the bias and the OTAs woke within a
* few time steps and the transient stopped in the ramp.
.param tramp=100u

* Trapezoidal integration for the whole IP: with gear its transient stopped at 35 to 101 us.
* The decks also cap the time step at 10 ns, and each includes the step guide for its kind.
* KLU factors the matrix at ss in a sixth of Sparse's time; it breaks .noise, which these decks
* never run.
.option method=trap klu

* SUPPLIES AND REFERENCE
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vrefs vrefs 0 pwl(0 0 {tramp} {vdd/2})
rref vrefs vref 1k

* CLOCK, 5 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vddd} 1u 5n 5n 995n 2u)
rclk clks clk 1k

* DEVICE UNDER TEST
xdut in vref out clk en done vdda vddd 0 sieve

* CONVERTER: 5 pF behind 1 kOhm, tracking in every conv_period
* It tracks from 300 ns after CLK rises, once PH1 has begun at every corner, and holds 20 ns
* before CLK falls, where int4 holds OUT settled. The calibration decks sample every period.
.param conv_period=10u
vtrack track 0 pulse(0 1 1.3u 5n 5n 0.675u {conv_period})
rconv out convin 1k
sconv convin sample track 0 converter
csample sample 0 5p
.model converter sw vt=0.5 vh=0.1 ron=10 roff=1e12
