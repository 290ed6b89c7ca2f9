comp input offset: trip point found by a binary search of the differential input
xc inp inn track strobe en outp vbp vbn vdda 0 comp
xb vbp vbpc vbnc vbn iref biasok vddb 0 bias_cgm
vddb vddb 0 {vdd}
vam iref dac 0
xdac dac dac 0 0 sg13_hv_nmos w=1u l=4u
vdda vdda 0 {vdd}

* INP = INN + VDIFF, both from ideal sources around VDDA/2
vcm inn 0 {vdd/2}
vdiff inp inn dc 0

* TRACK (PH1) AND STROBE (PH2), EN HIGH FROM THE OPERATING POINT
* TRACK is high from the start to 1.02 us and from 2.15 to 3.02 us, and the strobes rise at 1.1 and
* 3.1 us, as the clock generator's PH1 and PH2 are for a CLK falling at 1 and 3 us. Each trial
* takes the decision of the second strobe, which follows a decision on the same input as in a
* trim wait. The 2 ns step cap carries the latch through a near-metastable regeneration, where
* the kit's PSP103 otherwise runs away in some mismatch samples.
vtrack trksrc 0 pulse({vdd} 0 1.02u 5n 5n 1.12u 2u)
rtrack trksrc track 1k
vstb stbsrc 0 pulse(0 {vdd} 1.1u 5n 5n 0.905u 2u)
rstb stbsrc strobe 1k
ven en 0 {vdd}
coutp outp 0 10f

* STATED STATE
* From ngspice's zero start Newton failed on the preamplifier's outputs and tail in most trials,
* and the transient fallback that some trials at ss then took dropped the .ic and set the latch.
* The nodesets give every node its level with TRACK high and the latch in reset.
.nodeset v(vbn)=0.8 v(iref)=0.8 v(dac)=0.8 v(vbnc)=1.31 v(vbp)={vdd-0.92} v(vbpc)={vdd-1.77}
.nodeset v(xb.src)=0.1 v(xb.low)=0.047 v(xb.short)=0.18 v(xb.stack)=1.44 v(xb.top)={vdd-0.036}
.nodeset v(xb.nor1)={vdd} v(biasok)={vdd}
.nodeset v(xc.tail)=2.33 v(xc.sw)={vdd} v(xc.dm)=1.07 v(xc.dp)=1.07
.nodeset v(xc.hp)={vdd/2} v(xc.hn)={vdd/2} v(xc.tr)={vdd} v(xc.trb)=0 v(xc.tn)=0
.nodeset v(xc.lg)={vdd-0.92} v(xc.ln)={vdd-1.0}
.nodeset v(xc.enb)=0 v(xc.ckb)={vdd} v(xc.ng)=0 v(xc.ls)=0.1 v(xc.x1)=0 v(xc.x2)=0
.nodeset v(xc.oa)=0 v(xc.ob)=0 v(xc.sa)={vdd} v(xc.sb)={vdd} v(xc.outb)={vdd}
.ic v(xc.q)=0 v(xc.qb)={vdd}

* The trip point is a mV-level figure, so Newton must stop well inside the 20 uV search step.
.option reltol=1e-4 abstol=1e-11
.control
save v(outp) v(vdda)
let lo=-10.24m
let hi=10.24m
let ends_ok=1

* decision at each end of the range, then ten halvings to 20 uV
let trial=0
while trial < 12
  if trial = 0
    let x=lo
  else
    if trial = 1
      let x=hi
    else
      let x=0.5*(lo+hi)
    end
  end
  alter vdiff dc = $&x
  tran 2n 3.5u 0 2n
  let last=length(v(outp))-1
  let high=v(outp)[last] gt 0.5*v(vdda)[last]
  echo "trial $&trial input $&x V decision $&high"
  setplot const
  if trial = 0
    if tran1.high
      let ends_ok=0
    end
  else
    if trial = 1
      if tran1.high = 0
        let ends_ok=0
      end
    else
      if tran1.high
        let hi=x
      else
        let lo=x
      end
    end
  end
  destroy all
  let trial=trial+1
end

if ends_ok
  let offset_mv=1e3*0.5*(lo+hi)
  echo "offset_mv = $&offset_mv"
else
  echo "comp_offset: the trip point lies outside +-10.24 mV"
end
.endc
.end
