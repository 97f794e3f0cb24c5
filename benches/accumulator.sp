autoscip accumulator: polyphase networks, node and buffer against the held second integrator

.include ../spice/capacitors.spice
.include ../spice/polyphase.spice
.include ../spice/accumulator.spice

.param tick={1/13.824e6} period={36*tick} start=2u edge=1n
.param step_in=0.1
.param walk_in=-0.75

* SUPPLIES AND REFERENCES
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 0 1u 0 1.5u 10u)
cibias ibias vss 1p
vref_cm vcm_source 0 pwl(0 0 1u 1.5)
rvcm vcm_source vcm 100

.include phases.inc

* STATIC CONTROLS
* Integrator 2 is reset for two periods. Integrator 1 stays reset and holds v1 at vcm. The trim
* DAC holds code 32 with the half-LSB cell off, as after a skipped calibration.
vrst2 k_rst2 0 pwl(0 0 1u {vdd} {start+2*period-edge/2} {vdd} {start+2*period+edge/2} 0)
vrst2_b k_rst2_b 0 pwl(0 0 {start+2*period-edge/2} 0 {start+2*period+edge/2} {vdd})
vrst1 k_rst1 0 pwl(0 0 1u {vdd})
vrst1_b k_rst1_b 0 0
vd5 k_d5 0 pwl(0 0 1u {vdd})
vdn5 k_dn5 0 0
vdlow k_dlow 0 0
vdnhigh k_dnhigh 0 pwl(0 0 1u {vdd})
vhalf k_h 0 0
vhalf_b k_h_b 0 pwl(0 0 1u {vdd})

* INTEGRATOR INPUT
* A samples this source in phi1 and steps v2 by A/D of its offset from vcm in phi2: four steps of
* -150 mV from the reset level, then 60 steps of +20 mV, each level held for two periods. The
* source moves at tick 20, as the DAC does.
* The first level is held for two more periods before the record starts, because the second
* period after a 100 mV step of v2 read 1.7 to 2.6 mV high in every phase.
vwalk walk vcm pulse(0 {walk_in} {start+(1*36+20)*tick} {edge} {edge} {4*period-edge} {200*period} 1)
vstep step walk pulse(0 {step_in} {start+(8*36+20)*tick} {edge} {edge} {period-edge} {2*period} 60)
rstep step v1a 1k

* INTEGRATORS
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias
vspare vdd ib_cmp 0
xota1 vdd vss ib_int1 vcm vg1 v1 ota_int
xcb vg1 v1 cap_b
xrst1 vg1 v1 k_rst1 k_rst1_b vdd vss tgate_wide

xcc c_p c_q cap_c
xc_p1 c_p vg1 k_phi1e k_phi1e_b vdd vss tgate
xc_p2 c_p vcm k_phi2e k_phi2e_b vdd vss tgate
xc_q1 c_q v2 k_phi1 k_phi1_b vdd vss tgate
xc_q2 c_q vcm k_phi2 k_phi2_b vdd vss tgate

xca a_p a_q cap_a
xa_p1 a_p vcm k_phi1e k_phi1e_b vdd vss tgate
xa_p2 a_p vg2 k_phi2e k_phi2e_b vdd vss tgate
xa_q1 a_q v1a k_phi1 k_phi1_b vdd vss tgate
xa_q2 a_q vcm k_phi2 k_phi2_b vdd vss tgate

xota2 vdd vss ib_int2 vcm vg2 v2 ota_int2
xcd vg2 v2 cap_d
xrst2 vg2 v2 k_rst2 k_rst2_b vdd vss tgate_wide
cw_vg1 vg1 vss 8f
cw_vg2 vg2 vss 6f
cw_v1 v1 vss 25f
cw_v2 v2 vss 40f

* DEVICE UNDER TEST
xpoly vdd vss vcm v1 v2 bus0 bus1 bus2
+ k_s0 k_s0_b k_s1 k_s1_b k_s2 k_s2_b k_s2e k_s2e_b k_s2o k_s2o_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b
+ k_t0e k_t0e_b k_t0o k_t0o_b k_t1e k_t1e_b k_t1o k_t1o_b polyphase
xacc vdd vss ib_buf ib_trim vcm bus0 bus1 bus2 node vout
+ k_rs k_rs_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b
+ k_dlow k_dlow k_dlow k_dlow k_dlow k_d5 k_dnhigh k_dnhigh k_dnhigh k_dnhigh k_dnhigh k_dn5 k_h k_h_b accumulator
cload vout 0 5p

.control
save v(sync) v(v2) v(vcm) v(vout)
* The record starts one tick before the sync edge of period 8, the first level of the sweep, and
* ends after the transfer of phase 2 of the last level.
tran 10n 341.482u 22.761u 10n
wrdata accumulator.txt v(sync) v(v2) v(vcm) v(vout)
.endc
.end
