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
* The comparator is enabled with its latch in reset, as while calibrating, so its tail draws on VBP.
xcomp OUT VREF 0 HI CMPA VBP VBN VDDA 0 comp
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
  op
  foreach k 1 2 3 4
    * voltage injection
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
