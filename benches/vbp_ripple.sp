VBP, VREF and OTA supply ripple while the comparator strobes, on the real bias and clocks

* The bias feeds the trim DAC, the four OTAs and the comparator, as in sieve_core. The OTAs are
* followers of VREF on their own supply source, so that their current is read alone; OTA4 drives
* the comparator's INP. The comparator and the DAC's half step are enabled at 40 us, and
* benches/ripple.py reads VBP and VREF over whole clock periods with EN low (idle) and high.

* Trapezoidal integration, KLU, a 10 ns step cap and the strobe guide, as in the decks where the
* comparator strobes
.option method=trap klu
.include benches/time_steps_strobe.inc

* SUPPLIES, REFERENCE, 20 us ramp
vdda vdda 0 pwl(0 0 20u {vdd})
vota vdda_ota 0 pwl(0 0 20u {vdd})
vrefs vrefs 0 pwl(0 0 20u {vdd/2})
rref vrefs vref 1k

* BIAS AND TRIM DAC AT MID CODE
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
xdac iref vdda 0 0 0 0 en foldb folda vdda 0 trim_dac

* OTAs AS FOLLOWERS
* OTA4's input steps by +-1.5 mV every 8 us, so the comparator's decisions change while it strobes.
vos4 vos4p vref pulse(-1.5m 1.5m 46u 1u 1u 7u 16u)
xota1 vref o1 o1 vbp vbpc vbnc vbn folda foldb vdda_ota 0 ota_fc
xota2 vref o2 o2 vbp vbpc vbnc vbn fa2 fb2 vdda_ota 0 ota_fc
xota3 vref o3 o3 vbp vbpc vbnc vbn fa3 fb3 vdda_ota 0 ota_fc
xota4 vos4p out out vbp vbpc vbnc vbn fa4 fb4 vdda_ota 0 ota_fc4
co1 o1 0 2p
co2 o2 0 2p
co3 o3 0 2p
co4 out 0 5p

* CLOCK PHASES from the real clock generator, CLK at VDDA level, 5 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clks clka 1k
xclk clka ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdda 0 clkgen

* COMPARATOR, enabled with the DAC's half step at 40 us: it tracks in PH1 and evaluates in PH2
ven en 0 pwl(0 0 40u 0 40.01u {vdd})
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

.control
save vbp vref cmpa en i(vota)
tran 0.1u 70u 0 10n
set wr_singlescale
set wr_vecnames
wrdata vbp_ripple.data v(vbp) v(vref) v(cmpa) v(en) i(vota)
.endc
.end
