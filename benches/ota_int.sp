integrator OTAs: open-loop gain over the swing, supply current and settling

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
ibench1 vdd ibias1 10u
ibench2 vdd ibias2 10u
vcm vcm_src 0 1.5
rcm vcm_src vcm 100

* BIAS
xbias1 vdd vss ibias1 ib1 ib2 ib3 ib4 ib5 bias
xbias2 vdd vss ibias2 ib6 ib7 ibspare1 ibspare2 ibspare3 bias
vspare1 vdd ibspare1 0
vspare2 vdd ibspare2 0
vspare3 vdd ibspare3 0

* OPEN-LOOP GAIN
* inn is swept about vcm with no feedback.
xgain1 vdd vss ib1 vcm inn1 out1 ota_int
vdiff1 inn1 vcm 0
cgain1 out1 vcm 0.5p
xgain2 vdd vss ib2 vcm inn2 out2 ota_int2
vdiff2 inn2 vcm 0
cgain2 out2 vcm 0.5p

* INTEGRATOR 1, INTEGRATING PHASE, 0.6 V STEPS
* The inductor holds the DC operating point and carries no charge in 2 us.
vidle1 vdd1 0 {vdd}
vstep3 step3 0 pwl(0 1.5 2u 1.5 2.002u 0.51)
rsw3 step3 bottom3 2k
x3 vdd1 vss ib3 vcm n3 o3 ota_int
cfb3 o3 n3 1.42p
cin3 n3 bottom3 0.86p
cload3 o3 vcm 0.47p
ldc3 o3 n3 1g

vstep4 step4 0 pwl(0 1.5 2u 1.5 2.002u 2.49)
rsw4 step4 bottom4 2k
x4 vdd vss ib4 vcm n4 o4 ota_int
cfb4 o4 n4 1.42p
cin4 n4 bottom4 0.86p
cload4 o4 vcm 0.47p
ldc4 o4 n4 1g

* INTEGRATOR 2, INTEGRATING PHASE, 0.6 PC INTO THE SUMMING NODE
vidle2 vdd2 0 {vdd}
iq5 0 n5 pwl(0 0 2u 0 2.001u 60u 2.010u 60u 2.011u 0)
x5 vdd2 vss ib5 vcm n5 o5 ota_int2
cfb5 o5 n5 1.0p
cin5 n5 vcm 0.2p
cload5 o5 vcm 1.0p
ldc5 o5 n5 1g

iq6 n6 0 pwl(0 0 2u 0 2.001u 60u 2.010u 60u 2.011u 0)
x6 vdd vss ib6 vcm n6 o6 ota_int2
cfb6 o6 n6 1.0p
cin6 n6 vcm 0.2p
cload6 o6 vcm 1.0p
ldc6 o6 n6 1g

* INTEGRATOR 2, HOLD, 8.4 PF OF BRANCHES KICKED BY 0.6 V
vstep7 step7 0 pwl(0 1.5 2u 1.5 2.002u 2.1)
rsw7 step7 bottom7 2k
x7 vdd vss ib7 vcm n7 o7 ota_int2
cfb7 o7 n7 1.0p
cload7 o7 bottom7 8.4p
ldc7 o7 n7 1g

.control
dc vdiff1 -20m 20m 5u
let gain1 = -deriv(v(out1))
let inside1 = (v(out1) ge 0.78) * (v(out1) le 2.22)
let a0_min_db = db(vecmin(gain1 * inside1 + 1e12 * (1 - inside1)))
let swing1_low_v = vecmin(v(out1))
let swing1_high_v = vecmax(v(out1))
print a0_min_db swing1_low_v swing1_high_v

dc vdiff2 -20m 20m 5u
let gain2 = -deriv(v(out2))
let inside2 = (v(out2) ge 0.78) * (v(out2) le 2.22)
let a0_int2_min_db = db(vecmin(gain2 * inside2 + 1e12 * (1 - inside2)))
let swing2_low_v = vecmin(v(out2))
let swing2_high_v = vecmax(v(out2))
print a0_int2_min_db swing2_low_v swing2_high_v

tran 0.5n 3.4u
meas tran idle1 avg i(vidle1) from=1u to=2u
meas tran idle2 avg i(vidle2) from=1u to=2u
meas tran tail1 avg v(x3.tail) from=1u to=2u
meas tran tail2 avg v(x5.tail) from=1u to=2u
let supply_ua = -idle1 * 1e6
let supply_int2_ua = -idle2 * 1e6
let tail_vsd_v = {vdd} - tail1
let tail_int2_vsd_v = {vdd} - tail2
print supply_ua supply_int2_ua tail_vsd_v tail_int2_vsd_v

let last = length(time) - 1
let error3 = abs(v(o3) - v(o3)[last])
let error4 = abs(v(o4) - v(o4)[last])
let error5 = abs(v(o5) - v(o5)[last])
let error6 = abs(v(o6) - v(o6)[last])
let error7 = abs(v(o7) - v(o7)[last])
meas tran done3 when error3=60u cross=last
meas tran done4 when error4=60u cross=last
meas tran done5 when error5=60u cross=last
meas tran done6 when error6=60u cross=last
meas tran done7 when error7=60u cross=last
meas tran step3 find v(o3) at=3.39u
meas tran step4 find v(o4) at=3.39u
meas tran step5 find v(o5) at=3.39u
meas tran step6 find v(o6) at=3.39u
let settle_up_ns = (done3 - 2u) * 1e9
let settle_down_ns = (done4 - 2u) * 1e9
let settle_int2_up_ns = (done5 - 2u) * 1e9
let settle_int2_down_ns = (done6 - 2u) * 1e9
let settle_int2_hold_ns = (done7 - 2u) * 1e9
print step3 step4 step5 step6
print settle_up_ns settle_down_ns settle_int2_up_ns settle_int2_down_ns settle_int2_hold_ns
.endc
.end
