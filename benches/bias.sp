bias mirror: output current over the consumer's diode range, and start-up on a supply ramp

* OUTPUT RANGE, STEADY SUPPLY
* ib_int1 is held 0.6 V to 1.5 V below vdd. The other outputs feed
* consumer diodes as in the OTAs.
vdd vdd 0 {vdd}
vss vss 0 0
ibench vdd ibias 10u
xbias vdd vss ibias force d2 d3 d4 d5 bias
vforce vdd force 1
xd2 d2 d2 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd3 d3 d3 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd4 d4 d4 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd5 d5 d5 vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* START-UP
* Supply and bench current rise together from zero in 10 us.
vramp vr 0 pwl(0 0 10u {vdd})
iramp vr ibr pwl(0 0 10u 10u)
xramp vr vss ibr r1 r2 r3 r4 r5 bias
vr1 vr s1 0
vr2 vr s2 0
vr3 vr s3 0
vr4 vr s4 0
vr5 vr s5 0
xr1 r1 r1 s1 vr sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xr2 r2 r2 s2 vr sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xr3 r3 r3 s3 vr sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xr4 r4 r4 s4 vr sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xr5 r5 r5 s5 vr sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.control
dc vforce 0.6 1.5 0.01
let current = i(vforce) * 1e6
let error = abs(current / 2 - 1) * 100
let mirror_error_pct = vecmax(error)
let current_min_ua = vecmin(current)
let current_max_ua = vecmax(current)
print current_min_ua current_max_ua mirror_error_pct

tran 20n 20u
meas tran start1 find i(vr1) at=19u
meas tran start2 find i(vr2) at=19u
meas tran start3 find i(vr3) at=19u
meas tran start4 find i(vr4) at=19u
meas tran start5 find i(vr5) at=19u
let startup_min_ua = min(min(min(start1, start2), min(start3, start4)), start5) * 1e6
let startup_max_ua = max(max(max(start1, start2), max(start3, start4)), start5) * 1e6
meas tran ready1 when i(vr1)=1.9u cross=1
let startup_us = ready1 * 1e6
print startup_min_ua startup_max_ua startup_us
meas tran total avg i(vdd) from=15u to=20u
let supply_ua = -total * 1e6
print supply_ua
.endc
.end
