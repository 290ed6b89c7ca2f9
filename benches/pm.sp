integrator loop phase margins in both phases
.include build/pm/int1_probe.spice
.include build/pm/int2_probe.spice
.include build/pm/int3_probe.spice
.include build/pm/int4_probe.spice

* The loop of each integrator is broken at its OTA's inverting gate (vinj), a node of far
* higher impedance than VG, so T = -V(VG)/V(PROBE). rdc only sets the operating point.
* Ladder a holds PH1 closed (int1, int3 integrate; the converter holds), ladder b PH2
* (int2, int4 integrate; the converter tracks).

vdd vdda 0 {vdd}
vhi hi 0 {vdd}

.subckt ladder IN VREF OUT PH1 PH1B PH2 PH2B HI VDDA
xbias VBP VBPC VBNC VBN IREF BIASOK VDDA 0 bias_cgm
xdac IREF HI 0 0 0 0 HI FOLDB FOLDA VDDA 0 trim_dac
xi1 IN 0 HI X2 X1 VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN FOLDA FOLDB VDDA 0 VG1 P1 int1_probe
xi2 X1 X3 X2 VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN VDDA 0 VG2 P2 int2_probe
xi3 X2 OUT X3 VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN VDDA 0 VG3 P3 int3_probe
xi4 X3 OUT VREF PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B 0 HI VBP VBPC VBNC VBN VDDA 0 VG4 P4 int4_probe
vinj1 P1 VG1 dc 0 ac 0
vinj2 P2 VG2 dc 0 ac 0
vinj3 P3 VG3 dc 0 ac 0
vinj4 P4 VG4 dc 0 ac 0
rdc1 X1 VG1 1g
rdc2 X2 VG2 1g
rdc3 X3 VG3 1g
rdc4 OUT VG4 1g
xcomp OUT VREF 0 HI CMPA VBP VBN VDDA 0 comp
.ends

* LADDER A: PH1 closed
vrefa vrefsa 0 {vdd/2}
rrefa vrefsa vrefa 1k
vina insa 0 {vdd/2}
rina insa ina 10k
xa ina vrefa outa hi 0 0 hi hi vdda ladder
couta outa 0 0.1p

* LADDER B: PH2 closed, converter tracking
vrefb vrefsb 0 {vdd/2}
rrefb vrefsb vrefb 1k
vinb insb 0 {vdd/2}
rinb insb inb 10k
xb inb vrefb outb 0 hi hi 0 hi vdda ladder
rconv outb conv 1k
cconv conv 0 5p

.control
op
foreach k 1 2 3 4
  alter @v.xa.vinj{$k}[acmag] = 1
  alter @v.xb.vinj{$k}[acmag] = 1
  ac dec 20 1k 300meg
  let ta = -v(xa.vg{$k})/v(xa.p{$k})
  let tb = -v(xb.vg{$k})/v(xb.p{$k})
  let maga = db(ta)
  let magb = db(tb)
  let pha = 180/pi*cph(ta)
  let phb = 180/pi*cph(tb)
  meas ac fua when maga=0 fall=last
  meas ac fub when magb=0 fall=last
  meas ac phua find pha at=fua
  meas ac phub find phb at=fub
  let pm1 = 180 + phua
  let pm2 = 180 + phub
  echo pm_int{$k}_ph1 = $&pm1
  echo pm_int{$k}_ph2 = $&pm2
  let f1 = fua/1e6
  let f2 = fub/1e6
  echo fu_int{$k}_ph1_mhz = $&f1
  echo fu_int{$k}_ph2_mhz = $&f2
  alter @v.xa.vinj{$k}[acmag] = 0
  alter @v.xb.vinj{$k}[acmag] = 0
  destroy
end
.endc
.end
