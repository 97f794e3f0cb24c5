autoscip accumulator: polyphase branches, node and buffer, v2 stepped over the integrator swing

.include ../spice/capacitors.spice
.include ../spice/polyphase.spice
.include ../spice/accumulator.spice
.include ../tests/cases/ramp_dac.inc

vdac dac 0 pwl(0 0 1u 1.5)
.param cal_skip=1 preset5=1 preset4=0 preset3=0 preset2=0 preset1=0 preset0=0
.include controller.inc

* CORE-LEVEL CONTROLS
* The block sees the controller's phases at vdd through bridges with real edges, in place of the
* level shifters. The core-level nets carry a k_ prefix so that no analog net shares a name with
* a digital one.
ahv [s0 ~s0 s1 ~s1 s2 ~s2 s2e ~s2e s2o ~s2o t0 ~t0 t1 ~t1 t2 ~t2 t0e ~t0e t0o ~t0o t1e ~t1e t1o ~t1o
+ rs ~rs trim0 trim1 trim2 trim3 trim4 trim5 ~trim0 ~trim1 ~trim2 ~trim3 ~trim4 ~trim5 half ~half]
+ [k_s0 k_s0_b k_s1 k_s1_b k_s2 k_s2_b k_s2e k_s2e_b k_s2o k_s2o_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b k_t0e k_t0e_b k_t0o k_t0o_b k_t1e k_t1e_b k_t1o k_t1o_b
+ k_rs k_rs_b k_d0 k_d1 k_d2 k_d3 k_d4 k_d5 k_dn0 k_dn1 k_dn2 k_dn3 k_dn4 k_dn5 k_h k_h_b] bridge_core
.model bridge_core dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

* INTEGRATOR STAND-INS
rv1 vcm v1 100
rv2 ramp v2 100

* DEVICE UNDER TEST
* The integrators and the comparator are absent, so their bias outputs go to vdd.
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias
vspare1 vdd ib_int1 0
vspare2 vdd ib_int2 0
vspare3 vdd ib_cmp 0
xpoly vdd vss vcm v1 v2 bus0 bus1 bus2
+ k_s0 k_s0_b k_s1 k_s1_b k_s2 k_s2_b k_s2e k_s2e_b k_s2o k_s2o_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b
+ k_t0e k_t0e_b k_t0o k_t0o_b k_t1e k_t1e_b k_t1o k_t1o_b polyphase
xacc vdd vss ib_buf ib_trim vcm bus0 bus1 bus2 node vout
+ k_rs k_rs_b k_t0 k_t0_b k_t1 k_t1_b k_t2 k_t2_b k_d0 k_d1 k_d2 k_d3 k_d4 k_d5 k_dn0 k_dn1 k_dn2 k_dn3 k_dn4 k_dn5 k_h k_h_b accumulator
cload vout 0 5p

.control
save v(sync_out) v(ramp) v(vcm) v(vout)
* The largest step, 10 ns, is the co-simulation's time unit: a rejected step then never
* sends Icarus back by more than the one unit that its bridge tolerates (cosim-time-unit note).
tran 10n 172u 0 10n
wrdata accumulator.txt v(sync_out) v(ramp) v(vcm) v(vout)
rusage cputime
.endc
.end
