comp trip point, resolution time, kickback and supply current
xc inp inn strobe en outp vbp vbn vdda 0 comp
xb vbp vbpc vbnc vbn iref biasok vddb 0 bias_cgm
vddb vddb 0 {vdd}
vam iref dac 0
xdac dac dac 0 0 sg13_hv_nmos w=1u l=4u
vdda vdda 0 {vdd}

* INPUTS AROUND VDDA/2 THROUGH 1 kOHM WITH 0.4 pF
* -1 mV to 42.2 us, +1 mV to 46.2 us, -2 mV to 50 us, then a ramp to +2 mV at 130 us
vcm cm 0 {vdd/2}
vdiff srcp cm pwl 0 -1m 42.2u -1m 42.21u 1m 46.2u 1m 46.21u -2m 50u -2m 130u 2m
rinp srcp inp 1k
cinp inp 0 0.4p
rinn cm inn 1k
cinn inn 0 0.4p

* The set-reset latch starts from a stated state, because a symmetric latch stays metastable from the operating point.
* STROBE (PH1B) RISES AT 1, 3, 5 us ...; EN RISES AT 20 us
vstb stbsrc 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rstb stbsrc strobe 1k
ven ensrc 0 pwl 0 0 20u 0 20.005u {vdd}
ren ensrc en 1k
coutp outp 0 10f
.ic v(xc.q)=0 v(xc.qb)={vdd}

* With EN low the supply carries a few pA, and at the default abstol its branch current never
* converges at a strobe edge.
.option abstol=1e-11
.tran 2n 132u
.control
save v(vdda) v(inp) v(inn) v(srcp) v(cm) v(strobe) v(outp) v(xc.ckb) i(vdda)
run
let vh=0.5*v(vdda)[0]

* resolution: from the latch leaving reset after the strobe at 43 us, following the step to +1 mV
meas tran t_strobe when v(strobe)=vh rise=1 td=42.5u
meas tran t_latch when v(xc.ckb)=vh fall=1 td=42.5u
meas tran t_out when v(outp)=vh rise=1 td=42.5u
let resolve_ns=1e9*(t_out-t_latch)
let strobe_delay_ns=1e9*(t_latch-t_strobe)

* trip point: first strobe of the ramp that turns OUTP high
meas tran t_trip when v(outp)=vh rise=1 td=50u
let strobe_index=floor((t_trip-1u)/2u)
let t_decide=strobe_index*2u+1u+strobe_delay_ns*1n
let trip_mv=1e3*(-2m+4m*(t_decide-50u)/80u)

* kickback: INP and INN against their sources while enabled
let kick=abs(v(inp)-v(srcp))
let kickn=abs(v(inn)-v(cm))
meas tran kick_p max kick from=25u to=130u
meas tran kick_n max kickn from=25u to=130u
let kickback_mv=1e3*kick_p
if kick_n > kick_p
  let kickback_mv=1e3*kick_n
end

* supply current, EN low and EN high over whole strobe periods
meas tran i_off avg i(vdda) from=10u to=18u
meas tran i_en avg i(vdda) from=22u to=40u
let idd_off_na=-1e9*i_off
let idd_en_ua=-1e6*i_en
echo "trip_mv = $&trip_mv"
echo "resolve_ns = $&resolve_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "idd_en_ua = $&idd_en_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
