bias_cgm start-up from the zero-current state
.param tramp=1e-5
x1 vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
vdd vdda 0 pwl 0 0 {tramp} {vdd}

* GATE LOADS
cvbn vbn 0 2p
cvbp vbp vdda 2p
cvbnc vbnc 0 0.5p
cvbpc vbpc vdda 0.5p
cbiasok biasok 0 5f

* TRIM DAC INPUT
vam iref dac 0
xdac dac dac 0 0 sg13_hv_nmos w=1u l=4u

.tran 0.2u {tramp+300u}
.control
save v(vdda) v(biasok) i(vam) i(vdd)
run
let last=length(time)-1
let vend=v(vdda)[last]
let v90=0.9*vend
let vhalf=0.5*vend
let tend=time[last]
meas tran t90 when v(vdda)=v90 rise=1
meas tran t_half when i(vam)=0.25u rise=last
meas tran iref_min min i(vam) from=t_half to=tend
meas tran biasok_t when v(biasok)=vhalf rise=last
meas tran biasok_vdda find v(vdda) at=biasok_t

* The last crossing counts only if the current then stays above half.
if iref_min < 0.25u
  echo "error: IREF falls below 0.25 uA after its last crossing"
  quit 1
end
let t_start_us=(t_half-t90)*1e6
if t_start_us < 0
  let t_start_us=0
end
let biasok_us=biasok_t*1e6
let iref_ua=i(vam)[last]*1e6
let idd_ua=-i(vdd)[last]*1e6
echo "t_start_us = $&t_start_us"
echo "biasok_us = $&biasok_us"
echo "biasok_vdda = $&biasok_vdda"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
