int1 OTA1 input offset at DC: INT_RESET closed, so OTA1 follows VREF in unity feedback
xi1 vref 0 vdda vref x1 vref vdda 0 vdda 0 0 vdda 0 vdda vdda 0 vbp vbpc vbnc vbn folda foldb vddi 0 int1
vdd vdda 0 {vdd}
vam1 vdda vddi 0
vref vref 0 {vdd/2}

* BIAS
* A diode load on IREF, as in the comparator's offset bench. Without the trim DAC on FOLDA and
* FOLDB the offset is OTA1's own, as drawn, which is what the merged fingers must keep.
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
vamb iref dac 0
xdac dac dac 0 0 sg13_hv_nmos w=1u l=4u

* PH1 is closed, so every branch capacitor sits between VG and its source and no node floats.
.nodeset v(x1)={vdd/2} v(xi1.vg)={vdd/2}
.nodeset v(vbn)=0.8 v(iref)=0.8 v(vbnc)=1.3 v(vbp)={vdd-0.9} v(vbpc)={vdd-1.7}

* The offset is a fraction of a mV, so Newton must stop far inside it.
.option reltol=1e-5 vntol=1e-8
.control
op
let offset_mv = 1000*(v(x1)-v(vref))
let ota1_ua = 1e6*i(vam1)
echo "offset_mv = $&offset_mv"
echo "ota1_ua = $&ota1_ua"
.endc
.end
