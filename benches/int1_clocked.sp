int1 clocked for 50 us as a damped integrator of a 10 kHz tone, for the cost of its extracted netlist
xi1 in 0 vdda vref x1 vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db 0 vdda vbp vbpc vbnc vbn folda foldb vdda 0 int1
vdd vdda 0 {vdd}
vref vref 0 {vdd/2}
vin ins 0 sin({vdd/2} 0.3 10k)
rin ins in 10k
cx1 x1 0 1p

* BIAS
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
vamb iref dac 0
xdac dac dac 0 0 sg13_hv_nmos w=1u l=4u

* CLOCK PHASES
* 500 kHz with 20 ns edges. The late phases open 50 ns after the early ones (bottom-plate
* sampling), and 100 ns separate the phases.
vph1 ph1 0 pulse(0 {vdd} 30n 20n 20n 880n 2u)
vph1b ph1b 0 pulse({vdd} 0 30n 20n 20n 880n 2u)
vph1d ph1d 0 pulse(0 {vdd} 30n 20n 20n 930n 2u)
vph1db ph1db 0 pulse({vdd} 0 30n 20n 20n 930n 2u)
vph2 ph2 0 pulse(0 {vdd} 1030n 20n 20n 880n 2u)
vph2b ph2b 0 pulse({vdd} 0 1030n 20n 20n 880n 2u)
vph2d ph2d 0 pulse(0 {vdd} 1030n 20n 20n 930n 2u)
vph2db ph2db 0 pulse({vdd} 0 1030n 20n 20n 930n 2u)

.nodeset v(x1)={vdd/2} v(xi1.vg)={vdd/2}
.nodeset v(vbn)=0.8 v(iref)=0.8 v(vbnc)=1.3 v(vbp)={vdd-0.9} v(vbpc)={vdd-1.7}

.control
save v(x1) v(vref)
tran 10n 50u 0 10n
meas tran x1_top max v(x1) from=30u to=50u
meas tran x1_bottom min v(x1) from=30u to=50u
meas tran x1_end find v(x1) at=49.9u
let x1_pp_mv = 1000*(x1_top - x1_bottom)
let x1_end_mv = 1000*(x1_end - v(vref)[0])
echo "x1_pp_mv = $&x1_pp_mv"
echo "x1_end_mv = $&x1_end_mv"
rusage all
.endc
.end
