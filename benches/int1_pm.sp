int1 loop phase margin on its extracted layout, by double injection, both phases, trim codes 0, 16 and 31
.include int1_probe.spice
.include build/pm/int2_probe.spice
.include build/pm/int3_probe.spice
.include build/pm/int4_probe.spice
.include build/xschem/sw_tg.spice
.include build/xschem/ota_fc.spice
.include build/xschem/ota_fc4.spice
.include build/xschem/bias_cgm.spice
.include build/xschem/trim_dac.spice
.include build/xschem/comp.spice

* int1_probe.spice is the extracted int1 with the gates of OTA1's inverting half moved onto
* their own port PROBE (tools/int1_pm.py). vinj carries the voltage injection and iinj the
* current injection at that break, in two .ac runs for each phase and trim code. One ladder is
* solved at a time, because the operating point of six ladders in one deck did not converge.
* rdc only sets the operating point. int2 to int4 are schematics with their wire loads.
* Phase 1 holds PH1 closed (int1 integrates, the converter holds), phase 2 holds PH2 closed
* (int1 holds, the converter tracks through 1 kOhm into 5 pF). CAL is low.

.param phase = 1
.param code = 16

vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vph1 ph1 0 {phase == 1 ? vdd : 0}
vph1b ph1b 0 {phase == 1 ? 0 : vdd}
vph2 ph2 0 {phase == 2 ? vdd : 0}
vph2b ph2b 0 {phase == 2 ? 0 : vdd}
vc4 c4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc3 c3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc2 c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1 c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0 c0 0 {vdd * (code - 2 * floor(code / 2))}

* SOURCES
vref vrefs 0 {vdd/2}
rref vrefs vref 1k
vin ins 0 {vdd/2}
rin ins in 10k

* LADDER
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
xdac iref c4 c3 c2 c1 c0 0 foldb folda vdda 0 trim_dac
xi1 in 0 hi x2 x1 vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b 0 hi vbp vbpc vbnc vbn folda foldb vdda 0 vg1 p1 int1_probe
xi2 x1 x3 x2 vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b 0 hi vbp vbpc vbnc vbn vdda 0 vg2 p2 int2_probe
xi3 x2 out x3 vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b 0 hi vbp vbpc vbnc vbn vdda 0 vg3 p3 int3_probe
xi4 x3 out vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b 0 hi vbp vbpc vbnc vbn vdda 0 vg4 p4 int4_probe
vinj p1 vg1 dc 0 ac 0
iinj 0 p1 dc 0 ac 0
vp2 p2 vg2 0
vp3 p3 vg3 0
vp4 p4 vg4 0
rdc1 x1 vg1 1g
rdc2 x2 vg2 1g
rdc3 x3 vg3 1g
rdc4 out vg4 1g
* The comparator tracks OUT in both phases, because its held inputs have no DC level.
xcomp out vref hi 0 hi cmpa vbp vbn vdda 0 comp

* CONVERTER
cout out 0 {phase == 1 ? 0.1p : 1e-18}
rconv out conv {phase == 2 ? 1k : 1t}
cconv conv 0 5p

.control
set wr_singlescale
set wr_vecnames
foreach phase 1 2
  foreach code 0 16 31
    alterparam phase = $phase
    alterparam code = $code
    reset
    op
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 1k 300meg
    let f_re = real(v(p1))
    let f_im = imag(v(p1))
    let r_re = real(v(vg1))
    let r_im = imag(v(vg1))
    wrdata voltage_ph{$phase}_code{$code}.data f_re f_im r_re r_im
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1k 300meg
    let i_re = real(i(vinj))
    let i_im = imag(i(vinj))
    wrdata current_ph{$phase}_code{$code}.data i_re i_im
    destroy all
  end
end
.endc
.end
