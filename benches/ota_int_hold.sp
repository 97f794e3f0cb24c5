second integrator holding v2 into the real Y branches of the polyphase networks

* SUPPLIES AND REFERENCES
* This deck is apart from the ota_int testbench, whose DC sweep of the open-loop gain took
* gmin stepping at every point at fast once the branches and their switches were in it.
vdd vdd 0 {vdd}
vss vss 0 0
ibench vdd ibias 10u
vcm vcm_src 0 1.5
rcm vcm_src vcm 100

* BIAS
xbias vdd vss ibias ib7 ib8 ibspare1 ibspare2 ibspare3 bias
vspare1 vdd ibspare1 0
vspare2 vdd ibspare2 0
vspare3 vdd ibspare3 0

* RESET
vrst rst 0 pwl(0 {vdd} 1.8u {vdd} 1.802u 0)
vrst_b rst_b 0 pwl(0 0 1.8u 0 1.802u {vdd})

* HOLD INTO THE REAL Y BRANCHES
* The second integrator holds 0.6 V above vcm (x7) and 0.6 V below it (x8), set by 0.6 pC into
* its summing node once the reset has opened, and drives the polyphase networks' Y branches
* through their own switches. The X branches sample a quiet v1 from 100 Ohm, and each bus
* carries its accumulator pad.
.include ../spice/capacitors.spice
.include ../spice/polyphase.spice
.param tick={1/13.824e6} period={36*tick} start=0 edge=1n
.include phases.inc
vquiet quiet 0 1.5
rquiet quiet v1_quiet 100

iq7 n7 0 pwl(0 0 1.9u 0 1.901u 60u 1.910u 60u 1.911u 0)
x7 vdd vss ib7 vcm n7 o7 ota_int2
xcd7 n7 o7 cap_d
xrst7 n7 o7 rst rst_b vdd vss tgate_wide
xpoly7 vdd vss vcm v1_quiet o7 bus7_0 bus7_1 bus7_2
+ k_s0 k_s0_b k_s1 k_s1_b k_s2 k_s2_b k_s2e k_s2e_b k_s2o k_s2o_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b
+ k_t0e k_t0e_b k_t0o k_t0o_b k_t1e k_t1e_b k_t1o k_t1o_b polyphase
xpad7_0 bus7_0 vcm cap_pad0
xpad7_1 bus7_1 vcm cap_pad1
xpad7_2 bus7_2 vcm cap_pad2

iq8 0 n8 pwl(0 0 1.9u 0 1.901u 60u 1.910u 60u 1.911u 0)
x8 vdd vss ib8 vcm n8 o8 ota_int2
xcd8 n8 o8 cap_d
xrst8 n8 o8 rst rst_b vdd vss tgate_wide
xpoly8 vdd vss vcm v1_quiet o8 bus8_0 bus8_1 bus8_2
+ k_s0 k_s0_b k_s1 k_s1_b k_s2 k_s2_b k_s2e k_s2e_b k_s2o k_s2o_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b
+ k_t0e k_t0e_b k_t0o k_t0o_b k_t1e k_t1e_b k_t1o k_t1o_b polyphase
xpad8_0 bus8_0 vcm cap_pad0
xpad8_1 bus8_1 vcm cap_pad1
xpad8_2 bus8_2 vcm cap_pad2

.control
tran 0.5n 9u

* HOLD ERROR
* v2 just before the copies stop sampling (tick 15 of the third period), against its
* held value half a tick before s2 connects y2 (tick 13).
let tick = 1/(36*384e3)
let held_at = 3*36*tick + 12.5*tick
let sampled_at = 3*36*tick + 14.9*tick
meas tran held_high find v(o7) at=$&held_at
meas tran sampled_high find v(o7) at=$&sampled_at
meas tran held_low find v(o8) at=$&held_at
meas tran sampled_low find v(o8) at=$&sampled_at
let hold_high_v = held_high
let hold_low_v = held_low
let hold_error_high_mv = abs(sampled_high - held_high)*1e3
let hold_error_low_mv = abs(sampled_low - held_low)*1e3
print hold_high_v hold_low_v hold_error_high_mv hold_error_low_mv
.endc
.end
