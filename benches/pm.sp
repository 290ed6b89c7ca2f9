integrator loop phase margins by double injection, both phases, trim codes 0, 16 and 31
* int1_probe.spice is int1 from the netlist signoff hands over (its extracted layout in the models
* configuration), with OTA1's inverting gates on their own port (benches/pm_bench.py).
.include int1_probe.spice
.include build/pm/int2_probe.spice
.include build/pm/int3_probe.spice
.include build/pm/int4_probe.spice

* Each loop is broken at its OTA's inverting gate. vinj carries the voltage injection and iinj
* the current injection at the same point, in two .ac runs, and benches/post.py combines them
* (Middlebrook), since the gate's impedance is not far enough above VG's for vinj alone.
* rdc only sets the operating point.
* Ladder xa holds PH1 closed (int1, int3 integrate; the converter holds), ladder xb PH2
* (int2, int4 integrate; the converter tracks). CAL is low, as while filtering.

vdd vdda 0 {vdd}
vhi hi 0 {vdd}

* DC LEVELS OF THE LADDER
* Fitted to converged operating points at tt, ss and ff. celsius is set by benches/pm_bench.py.
.param level_vbn = {0.794 - 0.82m*(celsius - 27)}
.param level_vbp = {vdd - 0.916 + 0.87m*(celsius - 27)}
.param level_vbpc = {vdd - 1.737 - 1.88m*(celsius - 27)}
.param level_fold = {0.58 + 1.2m*(celsius - 27)}
.param level_sink = {0.057 + 0.18m*(celsius - 27)}
.param level_tail = {vdd/2 + 0.57 - 2.1m*(celsius - 27)}
.param level_mirror = {vdd - 1.0 + 0.5m*(celsius - 27)}
.param level_cascode = {vdd - 0.79 - 2.5m*(celsius - 27)}

.subckt ladder IN VREF OUT PH1 PH1B PH2 PH2B HI VDDA C4 C3 C2 C1 C0
xbias VBP VBPC VBNC VBN IREF BIASOK VDDA 0 bias_cgm
xdac IREF C4 C3 C2 C1 C0 0 FOLDB FOLDA VDDA 0 trim_dac
xi1 IN 0 HI X2 X1 VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN FOLDA FOLDB VDDA 0 VG1 P1 int1_probe
xi2 X1 X3 X2 VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN VDDA 0 VG2 P2 int2_probe
xi3 X2 OUT X3 VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN VDDA 0 VG3 P3 int3_probe
xi4 X3 OUT VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN VDDA 0 VG4 P4 int4_probe
vinj1 P1 VG1 dc 0 ac 0
vinj2 P2 VG2 dc 0 ac 0
vinj3 P3 VG3 dc 0 ac 0
vinj4 P4 VG4 dc 0 ac 0
iinj1 0 P1 dc 0 ac 0
iinj2 0 P2 dc 0 ac 0
iinj3 0 P3 dc 0 ac 0
iinj4 0 P4 dc 0 ac 0
rdc1 X1 VG1 1g
rdc2 X2 VG2 1g
rdc3 X3 VG3 1g
rdc4 OUT VG4 1g
* The comparator is enabled with its latch in reset, as while calibrating, so it loads VBP and
* VBN as then. It tracks OUT in both ladders, because its held inputs have no DC level, so in
* PH2 OUT carries its hold capacitors and input gates, which the IP's OUT does not.
xcomp OUT VREF HI 0 HI CMPA VBP VBN VDDA 0 comp

* STATED STATE
* ngspice starts every operating point from zero, and the kit's PSP103 has no Newton limiting:
* the op of two ladders failed at ss through gmin and source stepping to the transient fallback.
* From these nodesets each op converges directly. Each level must hold within tens of mV, so the
* DAC's unit gate has its temperature term (0.1 V off failed at ss), and the inverters that the
* code drives are left free. The comparator's set-reset latch has no set input while the latch
* is in reset and settled at its metastable point in some corners, so Q is given low.
.nodeset v(vg1)={vdd/2} v(vg2)={vdd/2} v(vg3)={vdd/2} v(vg4)={vdd/2}
.nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2} v(out)={vdd/2}
.nodeset v(xi1.plate)={vdd/2} v(xi1.inm)={vdd/2} v(xi1.l_in)={vdd/2}
.nodeset v(xi1.l_x1)={vdd/2} v(xi1.l_x2)={vdd/2}
.nodeset v(xi2.plate)={vdd/2} v(xi2.l_x1)={vdd/2} v(xi2.l_x3)={vdd/2}
.nodeset v(xi3.plate)={vdd/2} v(xi3.l_x2)={vdd/2} v(xi3.l_x4)={vdd/2}
.nodeset v(xi4.plate)={vdd/2} v(xi4.l_x3)={vdd/2} v(xi4.l_x4)={vdd/2}

* bias
.nodeset v(vbn)={level_vbn} v(iref)={level_vbn} v(vbnc)=1.31 v(vbp)={level_vbp} v(vbpc)={level_vbpc}
.nodeset v(xbias.src)={0.106 + 0.33m*(celsius - 27)} v(xbias.low)=0.047 v(xbias.short)=0.18
.nodeset v(xbias.stack)={1.45 + 1.0m*(celsius - 27)} v(xbias.top)={vdd - 0.036}
.nodeset v(xbias.nor1)={vdd} v(biasok)={vdd}

* trim DAC
.nodeset v(xdac.ng)={0.537 - 1.62m*(celsius - 27)} v(xdac.pg)={vdd - 0.784 + 1.32m*(celsius - 27)}
.nodeset v(xdac.h0)={0.06 + 0.18m*(celsius - 27)} v(xdac.dh)=0
.nodeset v(xdac.d0)={level_fold} v(xdac.d1)={level_fold} v(xdac.d2)={level_fold}
.nodeset v(xdac.d3)={level_fold} v(xdac.d4)={level_fold}

* OTAs, int1's internal nets as its layout names them
.nodeset v(folda)={level_fold} v(foldb)={level_fold}
.nodeset v(xi1.xota_tail)={level_tail} v(xi1.xota_sa)={level_sink} v(xi1.xota_sb)={level_sink}
.nodeset v(xi1.xota_xa)={level_mirror} v(xi1.xota_pa)={level_cascode} v(xi1.xota_pb)={level_cascode}
.nodeset v(xi2.fa)={level_fold} v(xi2.fb)={level_fold}
.nodeset v(xi2.xota.tail)={level_tail} v(xi2.xota.sa)={level_sink} v(xi2.xota.sb)={level_sink}
.nodeset v(xi2.xota.xa)={level_mirror} v(xi2.xota.pa)={level_cascode} v(xi2.xota.pb)={level_cascode}
.nodeset v(xi3.fa)={level_fold} v(xi3.fb)={level_fold}
.nodeset v(xi3.xota.tail)={level_tail} v(xi3.xota.sa)={level_sink} v(xi3.xota.sb)={level_sink}
.nodeset v(xi3.xota.xa)={level_mirror} v(xi3.xota.pa)={level_cascode} v(xi3.xota.pb)={level_cascode}
.nodeset v(xi4.fa)={level_fold} v(xi4.fb)={level_fold}
.nodeset v(xi4.xota.tail)={level_tail} v(xi4.xota.sa)={level_sink} v(xi4.xota.sb)={level_sink}
.nodeset v(xi4.xota.xa)={level_mirror} v(xi4.xota.pa)={level_cascode} v(xi4.xota.pb)={level_cascode}

* comparator
.nodeset v(xcomp.q)=0 v(xcomp.qb)={vdd} v(xcomp.outb)={vdd}
.nodeset v(xcomp.tail)={vdd/2 + 0.68 - 1.8m*(celsius - 27)} v(xcomp.dm)=1.08 v(xcomp.dp)=1.08
.nodeset v(xcomp.sw)={vdd} v(xcomp.enb)=0 v(xcomp.ckb)={vdd} v(xcomp.ng)=0 v(xcomp.ls)=0.1
.nodeset v(xcomp.x1)=0 v(xcomp.x2)=0 v(xcomp.oa)=0 v(xcomp.ob)=0 v(xcomp.sa)={vdd} v(xcomp.sb)={vdd}
.nodeset v(xcomp.hp)={vdd/2} v(xcomp.hn)={vdd/2}
.nodeset v(xcomp.lg)={level_vbp} v(xcomp.ln)={vdd - 1.0}
.ends

* CODE
* The code is a voltage split into bits, stepped between runs. Ladders with separate codes in
* one circuit find no operating point together, although each alone does.
vcode code 0 0
bc4 c4 0 v='vdd*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))'
bc3 c3 0 v='vdd*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))'
bc2 c2 0 v='vdd*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))'
bc1 c1 0 v='vdd*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))'
bc0 c0 0 v='vdd*(floor(v(code)+0.25)-2*floor((v(code)+0.25)/2))'

* LADDER A: PH1 closed, converter holding
vrefa vrefsa 0 {vdd/2}
rrefa vrefsa vrefa 1k
vina insa 0 {vdd/2}
rina insa ina 10k
xa ina vrefa outa hi 0 0 hi hi vdda c4 c3 c2 c1 c0 ladder
couta outa 0 0.1p

* LADDER B: PH2 closed, converter tracking
vrefb vrefsb 0 {vdd/2}
rrefb vrefsb vrefb 1k
vinb insb 0 {vdd/2}
rinb insb inb 10k
xb inb vrefb outb 0 hi hi 0 hi vdda c4 c3 c2 c1 c0 ladder
rconv outb conv 1k
cconv conv 0 5p

.control
set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  alter vcode dc = $code
  echo "pm step: operating point at code $code"
  op
  foreach k 1 2 3 4
    * voltage injection
    echo "pm step: int$k voltage injection at code $code"
    alter @v.xa.vinj{$k}[acmag] = 1
    alter @v.xb.vinj{$k}[acmag] = 1
    ac dec 20 10k 200meg
    foreach t a b
      let {$t}_p_re = real(v(x{$t}.p{$k}))
      let {$t}_p_im = imag(v(x{$t}.p{$k}))
      let {$t}_g_re = real(v(x{$t}.vg{$k}))
      let {$t}_g_im = imag(v(x{$t}.vg{$k}))
    end
    wrdata pm_int{$k}_code{$code}_v.data a_p_re a_p_im a_g_re a_g_im b_p_re b_p_im b_g_re b_g_im
    destroy

    * current injection
    echo "pm step: int$k current injection at code $code"
    alter @v.xa.vinj{$k}[acmag] = 0
    alter @v.xb.vinj{$k}[acmag] = 0
    alter @i.xa.iinj{$k}[acmag] = 1
    alter @i.xb.iinj{$k}[acmag] = 1
    ac dec 20 10k 200meg
    let a_i_re = real(i(v.xa.vinj{$k}))
    let a_i_im = imag(i(v.xa.vinj{$k}))
    let b_i_re = real(i(v.xb.vinj{$k}))
    let b_i_im = imag(i(v.xb.vinj{$k}))
    wrdata pm_int{$k}_code{$code}_i.data a_i_re a_i_im b_i_re b_i_im
    destroy
    alter @i.xa.iinj{$k}[acmag] = 0
    alter @i.xb.iinj{$k}[acmag] = 0
  end
end
.endc
.end
