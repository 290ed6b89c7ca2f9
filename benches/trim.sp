trim_dac on OTA1 in the ladder at DC, offset against code at OTA1 and at OUT

* LADDER AT DC
* bias_cgm carries its load from sieve_core: the four OTAs, the comparator and the trim
* DAC, whose FOLDA output goes to OTA1's FOLDB as in sieve_core.
* Each switched branch becomes a conductance in proportion to its units, between its source and
* VG. A non-inverting branch takes its source mirrored about VREF, as in the model's active-RC
* equivalent. The integrating capacitors carry no DC, so OUT settles where every charge balance
* holds, through the real OTAs and DAC.
* The unit is 100 times 1/(Cu fclk), 517 MOhm for Cu 0.387 pF, so the OTAs work nearly
* unloaded, as in the ladder, where a branch draws no current once its phase has settled. At
* 5.17 MOhm the OTAs' gain falls to about 35 dB and OUT reads 2% low. At 517 MOhm it reads
* 0.03% low, and at 5.17 GOhm the operating point fails at ss.
* Branch units follow spice/int1.spice to int4.spice: int1 +in 4, -x1 3, -x2 3; int2 +x1 3,
* -x3 2; int3 +x2 3, -x4 2; int4 +x3 1, -x4 1. IN is shorted to VREF.
.param runit=517meg

vdd vdda 0 {vdd}
vrefs vrefs 0 {vdd/2}
rref vrefs vref 1k

xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
vfa folda fad 0
vfb foldb fbd 0
vsd vdda vdad 0
xdac iref c4 c3 c2 c1 c0 cal fbd fad vdad 0 trim_dac
xota1 vos1p vg1 x1 vbp vbpc vbnc vbn folda foldb vdda 0 ota_fc
xota2 vos2p vg2 x2 vbp vbpc vbnc vbn fa2 fb2 vdda 0 ota_fc
xota3 vos3p vg3 x3 vbp vbpc vbnc vbn fa3 fb3 vdda 0 ota_fc
xota4 vos4p vg4 out vbp vbpc vbnc vbn fa4 fb4 vdda 0 ota_fc4
* A source in series with each OTA's non-inverting input, at 0 V but for the offset gains below
vos1 vos1p vref 0
vos2 vos2p vref 0
vos3 vos3p vref 0
vos4 vos4p vref 0
* The comparator's EN is CAL, as in sieve_core: off while the code is swept with CAL low, on with
* its latch in reset for the sweep with CAL high. TRACK is CAL, so its hold capacitors follow OUT
* and VREF at DC. Held enabled through both sweeps, an older comparator found no operating point
* at ss.
xcomp out vref cal 0 cal cmpa vbp vbn vdda 0 comp

emx1 mx1 vref vref x1 1
emx2 mx2 vref vref x2 1
emx3 mx3 vref vref x3 1
r1in vref vg1 {runit/4}
r1x1 x1 vg1 {runit/3}
r1x2 x2 vg1 {runit/3}
r2x1 mx1 vg2 {runit/3}
r2x3 x3 vg2 {runit/2}
r3x2 mx2 vg3 {runit/3}
r3x4 out vg3 {runit/2}
r4x3 mx3 vg4 {runit}
r4x4 out vg4 {runit}

* The operating point fails from zero (the iterates run away), so the loop starts at mid-rail
* and the bias near its levels at tt.
.nodeset v(vg1)={vdd/2} v(vg2)={vdd/2} v(vg3)={vdd/2} v(vg4)={vdd/2}
.nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2} v(out)={vdd/2}
.nodeset v(vbn)=0.8 v(iref)=0.8 v(vbnc)=1.3 v(vbp)={vdd-0.9} v(vbpc)={vdd-1.7}
* At ss the sweep's first point needs more than the default 100 Newton iterations (with the
* default it fell through gmin and source stepping), and some later points more than 50.
.option itl1=300 itl2=300

* CODE AND CAL
* The code is swept as a voltage and split into bits, each through 1 kOhm to the DAC. Between
* whole codes every bit moves linearly from its value at one code to that at the next, so each
* point of the sweep starts close to the last. Whole codes jump, and at ss the sweep then fails,
* or at the 7 to 8 carry lands on a wrong solution with OTA1 railed.
vcode code 0 0
bc4 c4s 0 v='vdd*((1-(v(code)-floor(v(code))))*(floor(floor(v(code))/16)-2*floor(floor(v(code))/32))+(v(code)-floor(v(code)))*(floor((floor(v(code))+1)/16)-2*floor((floor(v(code))+1)/32)))'
bc3 c3s 0 v='vdd*((1-(v(code)-floor(v(code))))*(floor(floor(v(code))/8)-2*floor(floor(v(code))/16))+(v(code)-floor(v(code)))*(floor((floor(v(code))+1)/8)-2*floor((floor(v(code))+1)/16)))'
bc2 c2s 0 v='vdd*((1-(v(code)-floor(v(code))))*(floor(floor(v(code))/4)-2*floor(floor(v(code))/8))+(v(code)-floor(v(code)))*(floor((floor(v(code))+1)/4)-2*floor((floor(v(code))+1)/8)))'
bc1 c1s 0 v='vdd*((1-(v(code)-floor(v(code))))*(floor(floor(v(code))/2)-2*floor(floor(v(code))/4))+(v(code)-floor(v(code)))*(floor((floor(v(code))+1)/2)-2*floor((floor(v(code))+1)/4)))'
bc0 c0s 0 v='vdd*((1-(v(code)-floor(v(code))))*(floor(floor(v(code))/1)-2*floor(floor(v(code))/2))+(v(code)-floor(v(code)))*(floor((floor(v(code))+1)/1)-2*floor((floor(v(code))+1)/2)))'
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
vcal calx 0 0
bcal cals 0 v='vdd*v(calx)'
rcal cals cal 1k

.control
save v(vref) v(vg1) v(out) i(vfa) i(vfb) i(vsd) @n.xota1.xmca.nsg13_hv_nmos[ids] @n.xota1.xmcb.nsg13_hv_nmos[ids]

* eight points a code, so code n is point 8n
dc vcode 0 31 0.125
if length(v(out)) ne 249
  echo "error: the code sweep has $&length(v(out)) points, not 249"
  quit 1
end
let ia = @n.xota1.xmca.nsg13_hv_nmos[ids]
let ib = @n.xota1.xmcb.nsg13_hv_nmos[ids]
let offset = vector(32)
let outv = vector(32)
let icasca = vector(32)
let icascb = vector(32)
let code = 0
while code < 32
  let offset[code] = 1e3*(v(vref)[8*code]-v(vg1)[8*code])
  let outv[code] = 1e3*(v(out)[8*code]-v(vref)[8*code])
  let icasca[code] = 1e6*ia[8*code]
  let icascb[code] = 1e6*ib[8*code]
  let code = code + 1
end

* OTA1's offset is V(INP) - V(INN) at balance, INN being VG1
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

* trim at OUT with CAL low: OUT - VREF at both ends, and the mean step, positive when a higher
* code moves OUT down. Rerun at reltol 1e-4, tt, these agree within 0.1 uV.
let out_code0_mv = outv[0]
let out_code16_mv = outv[16]
let out_code31_mv = outv[31]
let out_step_mv = (outv[0]-outv[31])/31
let out_steps = outv[0,30]-outv[1,31]
let out_dnl_max_lsb = vecmax(abs(out_steps/out_step_mv-1))
let out_gain = out_step_mv/step_mv
echo "out_code0_mv = $&out_code0_mv"
echo "out_code16_mv = $&out_code16_mv"
echo "out_code31_mv = $&out_code31_mv"
echo "out_step_mv = $&out_step_mv"
echo "out_dnl_max_lsb = $&out_dnl_max_lsb"
echo "out_gain = $&out_gain"

* half step: the same sweep with CAL high
alter vcal dc = 1
dc vcode 0 31 0.125
if length(v(out)) ne 249
  echo "error: the code sweep with CAL high has $&length(v(out)) points, not 249"
  quit 1
end
* The DAC's current counts at whole codes only, where no code inverter is between the rails.
let idac = i(vfa)+i(vfb)+i(vsd)
let offcal = vector(32)
let idd = vector(32)
let code = 0
while code < 32
  let offcal[code] = 1e3*(v(vref)[8*code]-v(vg1)[8*code])
  let idd[code] = 1e6*idac[8*code]
  let code = code + 1
end
let halfstep_mv = mean(offcal-dc1.offset)
let halfstep_lsb = halfstep_mv/dc1.step_mv
let idd_ua = vecmax(idd)
echo "halfstep_mv = $&halfstep_mv"
echo "halfstep_lsb = $&halfstep_lsb"
echo "idd_ua = $&idd_ua"

* OFFSET GAINS: OUT's move for 1 mV in series with each OTA's input in turn, code 16, CAL low.
* The ladder's charge balance gives 2.5, 1.25, 1.25 and 1 (model/noise.py, offset_gains).
alter vcal dc = 0
alter vcode dc = 16
op
let out_rest = v(out)-v(vref)
set out_rest = "$&out_rest"
foreach k 1 2 3 4
  alter vos$k dc = 1m
  op
  let offset_gain = (v(out)-v(vref)-$out_rest)/1m
  echo "offset_gain_ota$k = $&offset_gain"
  alter vos$k dc = 0
end
.endc
.end
