trim code found at the corner's temperature, held across -40 to 85 C in the ladder at DC

* LADDER AT DC
* The ladder of benches/trim.sp: bias_cgm with its load, the four OTAs, the comparator and the
* trim DAC, each switched branch a conductance of 517 MOhm a unit, IN shorted to VREF.
.param runit=517meg

vdd vdda 0 {vdd}
vrefs vrefs 0 {vdd/2}
rref vrefs vref 1k

xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
xdac iref c4 c3 c2 c1 c0 cal foldb folda vdda 0 trim_dac
xota1 vref vg1 x1 vbp vbpc vbnc vbn folda foldb vdda 0 ota_fc
xota2 vref vg2 x2 vbp vbpc vbnc vbn fa2 fb2 vdda 0 ota_fc
xota3 vref vg3 x3 vbp vbpc vbnc vbn fa3 fb3 vdda 0 ota_fc
xota4 vref vg4 out vbp vbpc vbnc vbn fa4 fb4 vdda 0 ota_fc4
* The comparator is held disabled. At DC it only loads OUT and the bias lines, and enabled, its
* latch has no DC solution of its own.
xcomp out vref 0 0 0 cmpa vbp vbn vdda 0 comp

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

.nodeset v(vg1)={vdd/2} v(vg2)={vdd/2} v(vg3)={vdd/2} v(vg4)={vdd/2}
.nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2} v(out)={vdd/2}
.nodeset v(vbn)=0.8 v(iref)=0.8 v(vbnc)=1.3 v(vbp)={vdd-0.9} v(vbpc)={vdd-1.7}
.option itl1=300 itl2=300

* CODE AND CAL
* A fresh operating point is safe at code 0 only: from another code, or from a state left by an
* earlier sweep, the ladder has converged onto a false solution with OUT 75 mV off (ff, sample 8,
* -40 C). So each sweep starts at code 0 and reaches its code by continuation: as vramp goes from
* 0 to 1 the bits rise to code 31, and from 1 to 2 those that vcode clears fall again. The bits
* move in turn, MSB first. Each crosses 0.3 to 0.7 VDDA, where its code inverter switches, in
* steps of VDDA/20, and jumps the rest: with steps of VDDA/8 the sweep stopped at a switching
* inverter (ff, sample 8, -40 C).
.func rise(s) {s <= 0 ? 0 : (s >= 1 ? 1 : 0.3 + 0.4*s)}
vcode code 0 16
vramp ramp 0 0
bc4 c4s 0 v='vdd*(rise(5*v(ramp))-(1-(floor(v(code)/16)-2*floor(v(code)/32)))*rise(5*v(ramp)-5))'
bc3 c3s 0 v='vdd*(rise(5*v(ramp)-1)-(1-(floor(v(code)/8)-2*floor(v(code)/16)))*rise(5*v(ramp)-6))'
bc2 c2s 0 v='vdd*(rise(5*v(ramp)-2)-(1-(floor(v(code)/4)-2*floor(v(code)/8)))*rise(5*v(ramp)-7))'
bc1 c1s 0 v='vdd*(rise(5*v(ramp)-3)-(1-(floor(v(code)/2)-2*floor(v(code)/4)))*rise(5*v(ramp)-8))'
bc0 c0s 0 v='vdd*(rise(5*v(ramp)-4)-(1-(floor(v(code))-2*floor(v(code)/2)))*rise(5*v(ramp)-9))'
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
vcal calx 0 1
bcal cals 0 v='vdd*v(calx)'
rcal cals cal 1k

.control
save v(vref) v(out)

* SEARCH AT THE CORNER'S TEMPERATURE
* As sar_cal: CAL high, so the half step is on, and each bit from the MSB is kept while OUT
* stays above VREF.
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  alter vcode dc = $&trial
  dc vramp 0 2 0.025
  let points = length(out)
  if points ne 81
    echo "error: the ramp to code $&trial stopped after $&points of 81 points"
    quit 1
  end
  let margin = out[80]-vref[80]
  if margin gt 0
    set code = "$&trial"
  end
end
echo "cal_code = $code"

* CODE HELD, CAL LOW
* One sweep at each temperature gives codes 0 and 31 for the step, then the held code.
alter vcal dc = 0
alter vcode dc = $code
set temps = ""
set held = ""
set first = ""
set last = ""
foreach celsius -40 -10 27 55 85
  option temp=$celsius
  dc vramp 0 2 0.025
  let points = length(out)
  if points ne 81
    echo "error: the ramp at $celsius C stopped after $&points of 81 points"
    quit 1
  end
  let code0_mv = 1e3*(out[0]-vref[0])
  let code31_mv = 1e3*(out[40]-vref[40])
  let out_mv = 1e3*(out[80]-vref[80])
  set first = "$first ($&code0_mv)"
  set last = "$last ($&code31_mv)"
  set held = "$held ($&out_mv)"
  set temps = "$temps ($celsius)"
end

* TABLE AGAINST TEMPERATURE
* Each value stands in parentheses, since compose reads "1 -2" as a difference.
setplot new
compose temp_c values $temps
compose held_mv values $held
compose code0_mv values $first
compose code31_mv values $last
setscale temp_c
set wr_singlescale
set wr_vecnames
wrdata trim_drift.data held_mv code0_mv code31_mv
.endc
.end
