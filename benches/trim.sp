trim_dac on ota_fc, offset against code

* BENCH BIAS
* Ideal 0.5 uA into the unit devices stands in for bias_cgm. The cascode gates sit 0.45 V
* inside VBN and VBP, which puts a unit source's drain about 0.3 V past its saturation voltage.
.subckt bench_bias vbp vbpc vbnc vbn vdda
ibn vdda vbn 0.5u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
ibp vbp 0 0.5u
xbp vbp vbp vdda vdda sg13_hv_pmos w=2u l=4u
ebnc vbnc 0 vol='v(vbn)+0.45'
ebpc vbpc 0 vol='v(vbp)-0.45'
.ends

vdd vdda 0 {vdd}
vcm inp 0 {vdd/2}
xb vbp vbpc vbnc vbn vdda bench_bias

* OTA1 as a follower, loaded as while integrating
x1 inp out out vbp vbpc vbnc vbn fa fb vdda 0 ota_fc
cl out 0 6p

* DAC, its reference and its pin currents
iref vdda iref 0.5u
vfa fa fad 0
vfb fb fbd 0
vsd vdda vdad 0
xd iref c4 c3 c2 c1 c0 cal fad fbd vdad 0 trim_dac

* CODE AND CAL
* The code is swept as a voltage and split into bits. Each bit reaches the DAC through 1 kOhm.
vcode code 0 0
bc4 c4s 0 v='vdd*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))'
bc3 c3s 0 v='vdd*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))'
bc2 c2s 0 v='vdd*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))'
bc1 c1s 0 v='vdd*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))'
bc0 c0s 0 v='vdd*(floor(v(code)+0.25)-2*floor((v(code)+0.25)/2))'
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
vcal calx 0 0
bcal cals 0 v='vdd*v(calx)'
rcal cals cal 1k

.control
save v(inp) v(out) i(vfa) i(vfb) i(vsd) v(c4) v(c0) @n.x1.xmca.nsg13_hv_nmos[ids] @n.x1.xmcb.nsg13_hv_nmos[ids]

* offset is V(INP) - V(INN) at balance, INN being OUT
dc vcode 0 31 1
let offset = (v(inp)-v(out))*1e3
let icasca = @n.x1.xmca.nsg13_hv_nmos[ids]*1e6
let icascb = @n.x1.xmcb.nsg13_hv_nmos[ids]*1e6
let steps = offset[1,31]-offset[0,30]
let step_mv = (offset[31]-offset[0])/31
let dnl = steps/step_mv-1
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_lsb = vecmin(steps/step_mv)
let offset_code0_mv = offset[0]
let offset_code16_mv = offset[16]
let offset_code31_mv = offset[31]
let branch_min_ua = min(vecmin(icasca), vecmin(icascb))
let branch_max_ua = max(vecmax(icasca), vecmax(icascb))
echo "step_mv = $&step_mv"
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code16_mv = $&offset_code16_mv"
echo "offset_code31_mv = $&offset_code31_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "branch_min_ua = $&branch_min_ua"
echo "branch_max_ua = $&branch_max_ua"

* half step: the same sweep with CAL high
alter vcal dc = 1
dc vcode 0 31 1
let offcal = (v(inp)-v(out))*1e3
let halfstep_mv = mean(offcal-dc1.offset)
let halfstep_lsb = halfstep_mv/dc1.step_mv
let idd_ua = vecmax(i(vfa)+i(vfb)+i(vsd))*1e6
echo "halfstep_mv = $&halfstep_mv"
echo "halfstep_lsb = $&halfstep_lsb"
echo "idd_ua = $&idd_ua"
.endc
.end
