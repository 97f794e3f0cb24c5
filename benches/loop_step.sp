autoscip loop_step: the two-integrator loop alone, two full-scale input steps

.include ../spice/capacitors.spice

.param tick={1/13.824meg} period={36*tick} start=5u edge=2n
.param settle=48 held=64
.param step_up={start + (settle - 1)*period + 20*tick}
.param step_down={step_up + held*period}

* SUPPLIES AND REFERENCES
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 0.2u {vddl})
vss vss 0 0
ibench vdd ibias pwl(0 0 1u 0 1.5u 10u)
cibias ibias vss 1p
vref_cm vcm_source 0 pwl(0 0 1u 1.5)
rvcm vcm_source vcm 100

* INPUT
* The source steps in tick 20, inside the window in which the DAC may move, and the loop takes
* the new level at the end of phi1e in the next period.
* The record ends 65 periods after the second step, at 466 us.
vsource source 0 pwl(0 0 1u 1.0 {step_up} 1.0 {step_up + edge} 2.0 {step_down} 2.0 {step_down + edge} 1.0)
rsource source vin 1k

* BIAS
* The spare mirror outputs sink from vdd, where the buffer, trim and comparator inputs would be.
xbias vdd vss ibias ib1 ib2 ib_spare1 ib_spare2 ib_spare3 bias
vspare1 vdd ib_spare1 0
vspare2 vdd ib_spare2 0
vspare3 vdd ib_spare3 0

* PHASES
* Ticks of the period at the 1.2 V side: phi1 0 to 13, phi1e 0 to 12, phi2 16 to 28,
* phi2e 16 to 27. The polyphase controls come at vdd from the bench, as the block benches take
* them.
vphi1 c_phi1 0 pulse(0 {vddl} {start} {edge} {edge} {13*tick - edge} {period})
vphi1e c_phi1e 0 pulse(0 {vddl} {start} {edge} {edge} {12*tick - edge} {period})
vphi2 c_phi2 0 pulse(0 {vddl} {start + 16*tick} {edge} {edge} {12*tick - edge} {period})
vphi2e c_phi2e 0 pulse(0 {vddl} {start + 16*tick} {edge} {edge} {11*tick - edge} {period})
vrst c_rst_int 0 pwl(0 0 0.2u {vddl} {start - tick} {vddl} {start - tick + edge} 0)
vinsel c_insel 0 pwl(0 0 0.2u {vddl})

* LEVEL SHIFTERS
xinv_phi1 c_phi1_b c_phi1 vddl vss sg13g2_inv_1
xup_phi1 vdd vss c_phi1 c_phi1_b phi1 phi1_b level_up
xinv_phi1e c_phi1e_b c_phi1e vddl vss sg13g2_inv_1
xup_phi1e vdd vss c_phi1e c_phi1e_b phi1e phi1e_b level_up
xinv_phi2 c_phi2_b c_phi2 vddl vss sg13g2_inv_1
xup_phi2 vdd vss c_phi2 c_phi2_b phi2 phi2_b level_up
xinv_phi2e c_phi2e_b c_phi2e vddl vss sg13g2_inv_1
xup_phi2e vdd vss c_phi2e c_phi2e_b phi2e phi2e_b level_up
xinv_rst c_rst_int_b c_rst_int vddl vss sg13g2_inv_1
xup_rst vdd vss c_rst_int c_rst_int_b rst_int rst_int_b level_up
xinv_insel c_insel_b c_insel vddl vss sg13g2_inv_1
xup_insel vdd vss c_insel c_insel_b insel insel_b level_up

* LOOP
xdut vdd vss ib1 ib2 vin vcm v1 v2
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b rst_int rst_int_b insel insel_b loop

* POLYPHASE LOAD
* The polyphase networks with their pads sample v1 and v2, as in the whole interpolator.
.include ../spice/polyphase.spice
.include phases.inc
xpoly vdd vss vcm v1 v2 bus0 bus1 bus2
+ k_s0 k_s0_b k_s1 k_s1_b k_s2 k_s2_b k_s2e k_s2e_b k_s2o k_s2o_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b
+ k_t0e k_t0e_b k_t0o k_t0o_b k_t1e k_t1e_b k_t1o k_t1o_b polyphase
xpad0 bus0 vcm cap_pad0
xpad1 bus1 vcm cap_pad1
xpad2 bus2 vcm cap_pad2

* WIRE ESTIMATES
cw_v1 v1 vss 30f
cw_v2 v2 vss 60f

.control
save v(c_phi1) v(vin) v(vcm) v(v1) v(v2)
tran 10n 466u 0 10n
wrdata loop_step.txt v(c_phi1) v(vin) v(vcm) v(v1) v(v2)
rusage trantime
.endc
.end
