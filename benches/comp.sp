comp trip point, resolution time, kickback and supply current
xc inp inn track strobe en outp vbp vbn vdda 0 comp
xb vbp vbpc vbnc vbn iref biasok vddb 0 bias_cgm
vddb vddb 0 {vdd}
vam iref dac 0
xdac dac dac 0 0 sg13_hv_nmos w=1u l=4u
vdda vdda 0 {vdd}

* INPUTS AROUND VDDA/2 THROUGH 1 kOHM WITH 0.4 pF
* -1 mV to 32.2 us, then +1 mV
vcm cm 0 {vdd/2}
vdiff srcp cm pwl 0 -1m 32.2u -1m 32.21u 1m
rinp srcp inp 1k
cinp inp 0 0.4p
rinn cm inn 1k
cinn inn 0 0.4p

* TRACK (PH1) AND STROBE (PH2) OF A 2 us CLOCK, EN RISES AT 10 us
* CLK rises at every even us. TRACK is high from 140 ns after the rise to 20 ns after the fall,
* and STROBE from 100 ns after the fall to 10 ns after the next rise, as the clock generator's
* PH1 and PH2 are. TRACK starts high, so the trip search below starts tracking.
* From EN the tail charges the pair's well for about 3 us and the preamplifier then settles with
* its 6 us time constant, so the low decision at 31.1 us comes 21 us after EN.
* The strobes from 33.1 to 51.1 us are left out, so the preamplifier settles on +1 mV for five of
* its time constants before the strobe at 53.1 us, and that strobe overturns the low decision.
vtrack trksrc 0 pulse({vdd} 0 1.02u 5n 5n 1.12u 2u)
rtrack trksrc track 1k
vclk clk 0 pulse(0 {vdd} 1.1u 5n 5n 0.905u 2u)
vgate gate 0 pwl 0 {vdd} 32.05u {vdd} 32.06u 0 52.5u 0 52.51u {vdd}
bstb stbsrc 0 v=v(clk)*v(gate)/{vdd}
rstb stbsrc strobe 1k
ven ensrc 0 pwl 0 0 10u 0 10.005u {vdd}
ren ensrc en 1k
coutp outp 0 10f
.ic v(xc.q)=0 v(xc.qb)={vdd}

* With EN low the supply carries a few pA, and at the default abstol its branch current never
* converges at a strobe edge. The trip point is a mV-level figure, so reltol is tightened.
.option abstol=1e-11 reltol=1e-4
.control
save v(vdda) v(inp) v(inn) v(srcp) v(cm) v(strobe) v(outp) v(xc.ckb) i(vdda)
tran 2n 60u
let vh=0.5*v(vdda)[0]

* resolution: from the latch leaving reset at 53.1 us to OUTP, on +1 mV after a low decision
meas tran t_strobe when v(strobe)=vh rise=1 td=52.5u
meas tran t_latch when v(xc.ckb)=vh fall=1 td=52.5u
meas tran t_out when v(outp)=vh rise=1 td=52.5u
let resolve_ns=1e9*(t_out-t_latch)
let strobe_delay_ns=1e9*(t_latch-t_strobe)

* kickback: INP and INN against their sources while enabled
let kick=abs(v(inp)-v(srcp))
let kickn=abs(v(inn)-v(cm))
meas tran kick_p max kick from=25u to=60u
meas tran kick_n max kickn from=25u to=60u
let kickback_mv=1e3*kick_p
if kick_n > kick_p
  let kickback_mv=1e3*kick_n
end

* supply current, EN low and EN high over whole strobe periods
meas tran i_off avg i(vdda) from=2u to=8u
meas tran i_en avg i(vdda) from=22u to=30u
let idd_off_na=-1e9*i_off
let idd_en_ua=-1e6*i_en
echo "resolve_ns = $&resolve_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "idd_en_ua = $&idd_en_ua"
echo "idd_off_na = $&idd_off_na"

* TRIP POINT
* Each trial holds one input from the operating point with EN high and takes the decision of the
* second strobe, which follows a decision on the same input as in a trim wait. Two end checks,
* then eight halvings of +-2.56 mV to 20 uV.
setplot const
let supply=2*tran1.vh
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
alter @vgate[pwl] = [ 0 $&supply 1 $&supply ]
let lo=-2.56m
let hi=2.56m
let ends_ok=1
let trial=0
while trial < 10
  if trial = 0
    let x=lo
  else
    if trial = 1
      let x=hi
    else
      let x=0.5*(lo+hi)
    end
  end
  alter @vdiff[pwl] = [ 0 $&x 1 $&x ]
  tran 2n 3.5u 0 2n
  let last=length(v(outp))-1
  let high=v(outp)[last] gt 0.5*v(vdda)[last]
  echo "trial $&trial input $&x V decision $&high"
  setplot const
  if trial = 0
    if tran2.high
      let ends_ok=0
    end
  else
    if trial = 1
      if tran2.high = 0
        let ends_ok=0
      end
    else
      if tran2.high
        let hi=x
      else
        let lo=x
      end
    end
  end
  destroy tran2
  let trial=trial+1
end
if ends_ok
  let trip_mv=1e3*0.5*(lo+hi)
  echo "trip_mv = $&trip_mv"
else
  echo "comp: the trip point lies outside +-2.56 mV"
end
.endc
.end
