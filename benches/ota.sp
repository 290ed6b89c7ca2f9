ota_fc and ota_fc4 open loop, loop margins, noise and swing

* BENCH BIAS
* bias_cgm with the load that it carries in sieve_core: four OTAs, one of them the OTA under
* test, the comparator and the trim DAC at its mid code on OTA1's folds, crossed as in
* sieve_core. The other OTAs are followers at the common mode. The comparator is enabled and
* tracking with its latch in reset, as while calibrating, so it loads VBP and VBN as then.
.subckt bias_ota1 vbp vbpc vbnc vbn cm vdda
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
xdac iref vdda 0 0 0 0 0 foldb folda vdda 0 trim_dac
xo1 cm d1 d1 vbp vbpc vbnc vbn folda foldb vdda 0 ota_fc
xo2 cm d2 d2 vbp vbpc vbnc vbn fa2 fb2 vdda 0 ota_fc
xo4 cm d4 d4 vbp vbpc vbnc vbn fa4 fb4 vdda 0 ota_fc4
xcomp cm cm vdda 0 vdda cmpa vbp vbn vdda 0 comp
.ends

.subckt bias_ota4 vbp vbpc vbnc vbn cm vdda
xbias vbp vbpc vbnc vbn iref biasok vdda 0 bias_cgm
xdac iref vdda 0 0 0 0 0 foldb folda vdda 0 trim_dac
xo1 cm d1 d1 vbp vbpc vbnc vbn folda foldb vdda 0 ota_fc
xo2 cm d2 d2 vbp vbpc vbnc vbn fa2 fb2 vdda 0 ota_fc
xo3 cm d3 d3 vbp vbpc vbnc vbn fa3 fb3 vdda 0 ota_fc
xcomp cm cm vdda 0 vdda cmpa vbp vbn vdda 0 comp
.ends

* OPEN LOOP TEST CELLS
* DC feedback through 1 GH holds the operating point, with OUT at cm + shift.
.subckt loop1 inp cm out vota vdda cl=6p shift=0
xb vbp vbpc vbnc vbn cm vdda bias_ota1
xo inp inn out vbp vbpc vbnc vbn fa fb vota 0 ota_fc
efb fbk 0 vol='v(out)-shift'
lfb fbk inn 1e9
cfb inn cm 1
cl out 0 {cl}
.ends

.subckt loop4 inp cm out vota vdda cl=6.4p shift=0
xb vbp vbpc vbnc vbn cm vdda bias_ota4
xo inp inn out vbp vbpc vbnc vbn fa fb vota 0 ota_fc4
efb fbk 0 vol='v(out)-shift'
lfb fbk inn 1e9
cfb inn cm 1
cl out 0 {cl}
.ends

vdd vdda 0 {vdd}
vcm cm 0 {vdd/2}

* OTA1: integrating load, holding load, swing ends
vi1 i1 cm dc 0 ac 1
vs1 s1 vdda 0
x1 i1 cm o1 s1 vdda loop1 cl=6p
vi2 i2 cm dc 0 ac 1
x2 i2 cm o2 vdda vdda loop1 cl=0.5p
vi3 i3 cm dc 0 ac 1
x3 i3 cm o3 vdda vdda loop1 cl=6p shift=0.7
vi4 i4 cm dc 0 ac 1
x4 i4 cm o4 vdda vdda loop1 cl=6p shift=-0.7

* OTA4: converter tracking, converter holding, swing ends
vi5 i5 cm dc 0 ac 1
vs5 s5 vdda 0
x5 i5 cm o5 s5 vdda loop4 cl=6.4p
vi6 i6 cm dc 0 ac 1
x6 i6 cm o6 vdda vdda loop4 cl=0.4p
vi7 i7 cm dc 0 ac 1
x7 i7 cm o7 vdda vdda loop4 cl=6.4p shift=0.7
vi8 i8 cm dc 0 ac 1
x8 i8 cm o8 vdda vdda loop4 cl=6.4p shift=-0.7

.control
op
let idd = -i(vs1)*1e6
let idd4 = -i(vs5)*1e6
let dc1 = v(o1)-v(cm)
let dc3 = v(o3)-v(cm)
let dc4 = v(o4)-v(cm)
echo "idd_ua = $&idd"
echo "idd_ua_4 = $&idd4"
echo "out_hi_v = $&dc3"
echo "out_lo_v = $&dc4"

ac dec 50 1 1g

* gain, swing and unity-gain frequency
meas ac dc_gain_db find vdb(o1) at=1
meas ac gain_hi_db find vdb(o3) at=1
meas ac gain_lo_db find vdb(o4) at=1
meas ac ugf when vdb(o1)=0
meas ac dc_gain_db_4 find vdb(o5) at=1
meas ac gain_hi_db_4 find vdb(o7) at=1
meas ac gain_lo_db_4 find vdb(o8) at=1
meas ac ugf4 when vdb(o5)=0
let ugf_mhz = ugf/1e6
let ugf_mhz_4 = ugf4/1e6
let swing_gain_db = min(gain_hi_db, gain_lo_db)
let swing_gain_db_4 = min(gain_hi_db_4, gain_lo_db_4)

* loop margins: beta 0.64 with the integrating load, beta 1 with the holding load
let lg1 = db(0.64*v(o1))
let ph1 = 180/pi*cph(v(o1))
meas ac fc1 when lg1=0
meas ac pc1 find ph1 at=fc1
let ph2 = 180/pi*cph(v(o2))
meas ac fc2 when vdb(o2)=0
meas ac pc2 find ph2 at=fc2
let lg5 = db(0.64*v(o5))
let ph5 = 180/pi*cph(v(o5))
meas ac fc5 when lg5=0
meas ac pc5 find ph5 at=fc5
let ph6 = 180/pi*cph(v(o6))
meas ac fc6 when vdb(o6)=0
meas ac pc6 find ph6 at=fc6
let pm_int_deg = 180+pc1
let pm_hold_deg = 180+pc2
let pm_deg = min(pm_int_deg, pm_hold_deg)
let beta_gbw_mhz = fc1/1e6
let pm_int_deg_4 = 180+pc5
let pm_hold_deg_4 = 180+pc6
let pm_deg_4 = min(pm_int_deg_4, pm_hold_deg_4)
let beta_gbw_mhz_4 = fc5/1e6

echo "dc_gain_db = $&dc_gain_db"
echo "swing_gain_db = $&swing_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "beta_gbw_mhz = $&beta_gbw_mhz"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db_4 = $&dc_gain_db_4"
echo "swing_gain_db_4 = $&swing_gain_db_4"
echo "ugf_mhz_4 = $&ugf_mhz_4"
echo "beta_gbw_mhz_4 = $&beta_gbw_mhz_4"
echo "pm_int_deg_4 = $&pm_int_deg_4"
echo "pm_hold_deg_4 = $&pm_hold_deg_4"
echo "pm_deg_4 = $&pm_deg_4"

* input-referred noise
* one point a decade from 10 Hz, so index 0 is 10 Hz and index 4 is 100 kHz
noise v(o1) vi1 dec 1 10 100e3
setplot previous
let vn_10hz_nv = inoise_spectrum[0]*1e9
let vn_thermal_nv = inoise_spectrum[4]*1e9
echo "vn_thermal_nv = $&vn_thermal_nv"
echo "vn_10hz_nv = $&vn_10hz_nv"
noise v(o5) vi5 dec 1 10 100e3
setplot previous
let vn_10hz_nv_4 = inoise_spectrum[0]*1e9
let vn_thermal_nv_4 = inoise_spectrum[4]*1e9
echo "vn_thermal_nv_4 = $&vn_thermal_nv_4"
echo "vn_10hz_nv_4 = $&vn_10hz_nv_4"
.endc
.end
