autoscip stability: integrator OTAs in their worst feedback phases, buffer as a follower into 5 pF

.include ../spice/capacitors.spice
.include ../spice/polyphase.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
ibench vdd ibias 10u
vcm vcm_src 0 1.5
rcm vcm_src vcm 100
vtest test 0 0 ac 1

* BIAS
* Four OTAs share one mirror, so the spare outputs feed the extra phases.
xbias vdd vss ibias ib1 ib2 ib3 ib4 ibspare bias
vspare vdd ibspare 0

* LOOP BREAKS
* Each loop opens at the inn gate. The inductor closes the loop at DC and the
* test signal enters through the large capacitor. The gate capacitance is left
* off the feedback node, so beta and the unity-gain frequency read slightly
* high and the margin slightly low.

* INTEGRATOR 1, INTEGRATING PHASE
x1i vdd vss ib1 vcm g1i out1i ota_int
l1i out1i g1i 1g
c1i test g1i 1
cfb1i out1i n1i 1.42p
cinn1i n1i vcm 0.86p
cload1i out1i vcm 0.47p
rdc1i n1i vcm 1t

* INTEGRATOR 1, HOLD
x1h vdd vss ib3 vcm g1h out1h ota_int
l1h out1h g1h 1g
c1h test g1h 1
cfb1h out1h n1h 1.0p
cload1h out1h vcm 0.8p
rdc1h n1h vcm 1t

* INTEGRATOR 2, INTEGRATING PHASE
x2i vdd vss ib2 vcm g2i out2i ota_int2
l2i out2i g2i 1g
c2i test g2i 1
cfb2i out2i n2i 1.0p
cinn2i n2i vcm 0.2p
cload2i out2i vcm 1.0p
rdc2i n2i vcm 1t

* INTEGRATOR 2, HOLD
* Ticks 13 and 14, where y0, y1, y2 and one copy each of y3 and y4 sample v2 through their
* switches: the polyphase networks with their controls held in that state, and their pads.
x2h vdd vss ib4 vcm g2h out2h ota_int2
l2h out2h g2h 1g
c2h test g2h 1
cfb2h out2h n2h 1.0p
rdc2h n2h vcm 1t
vhold_on hold_on 0 {vdd}
vhold_off hold_off 0 0
vquiet quiet 0 1.5
rquiet quiet v1_quiet 100
xpoly2h vdd vss vcm v1_quiet out2h bus2h_0 bus2h_1 bus2h_2
+ hold_on hold_off hold_on hold_off hold_on hold_off hold_on hold_off hold_off hold_on
+ hold_off hold_on hold_off hold_on hold_off hold_on
+ hold_off hold_on hold_off hold_on hold_off hold_on hold_off hold_on polyphase
xpad2h_0 bus2h_0 vcm cap_pad0
xpad2h_1 bus2h_1 vcm cap_pad1
xpad2h_2 bus2h_2 vcm cap_pad2


* BUFFER BIAS
ibuffer ib 0 2u
itrim ibt 0 2u

* ACCUMULATOR NODE
vbuffer_in cm 0 dc 1.5 ac 0
rsource cm in 1k
cnode in 0 3.2p

* BUFFER WITH TRIM DAC AT MID CODE
xbuf vdd 0 ib in out trim ota_buf
xdac vdd 0 ibt trim hi hi hi hi hi lo lo lo lo lo lo hi hi lo trim_dac
vhi hi 0 {vdd}
vlo lo 0 0
iinject 0 trim dc 0 ac 0

* LOAD
cload out 0 5p
ccomparator out 0 20f

.control
op

* The feedback resistor sits inside the cell, so the loop gain is the product of two runs at
* one operating point: the forward gain from trim with a current injected there and the input
* grounded, and the feedback ratio trim/out with the input driven and nothing injected.
alter iinject ac = 1
ac dec 40 1k 1g
let forward = -v(out)/v(trim)

alter iinject ac = 0
alter vbuffer_in ac = 1
ac dec 40 1k 1g
let feedback = v(trim)/v(out)

* LOOP GAIN
let loop = ac1.forward * feedback
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=1k
let buffer_pm_deg = 180 + phase_deg
let buffer_ugf_mhz = unity_hz/1e6

* INPUT CAPACITANCE
* The accumulator node charge-shares onto this, so it is read from the drive current at 100 kHz
* less the 3.2 pF of the node itself.
let input_admittance = (v(cm) - v(in))/(1k*v(in))
let input_farad = imag(input_admittance)/(2*pi*frequency) - 3.2p
meas ac input_cap find input_farad at=100k
let buffer_cin_ff = input_cap*1e15

print buffer_pm_deg buffer_ugf_mhz dc_gain_db buffer_cin_ff

* INTEGRATORS
alter vbuffer_in ac = 0
ac dec 40 1 1g

let t1i = -v(n1i) / v(g1i)
let t1h = -v(n1h) / v(g1h)
let t2i = -v(n2i) / v(g2i)
let t2h = -v(n2h) / v(g2h)
let m1i = db(t1i)
let m1h = db(t1h)
let m2i = db(t2i)
let m2h = db(t2h)
let p1i = 180 + cph(t1i) * 180 / pi
let p1h = 180 + cph(t1h) * 180 / pi
let p2i = 180 + cph(t2i) * 180 / pi
let p2h = 180 + cph(t2h) * 180 / pi

meas ac ugf1i when m1i=0 fall=1
meas ac ugf1h when m1h=0 fall=1
meas ac ugf2i when m2i=0 fall=1
meas ac ugf2h when m2h=0 fall=1
meas ac pm1i find p1i when m1i=0 fall=1
meas ac pm1h find p1h when m1h=0 fall=1
meas ac pm2i find p2i when m2i=0 fall=1
meas ac pm2h find p2h when m2h=0 fall=1

let integrator1_pm_deg = min(pm1i, pm1h)
let integrator2_pm_deg = min(pm2i, pm2h)
let integrator1_ugf_mhz = ugf1i / 1e6
let integrator2_ugf_mhz = ugf2i / 1e6
let integrator2_hold_ugf_mhz = ugf2h / 1e6
print integrator1_pm_deg integrator2_pm_deg
print integrator1_ugf_mhz integrator2_ugf_mhz integrator2_hold_ugf_mhz
.endc
.end
