* Supplies, references and the controller in d_cosim. The including deck sets cal_skip and the
* preset code, and drives node dac.

* SUPPLIES AND REFERENCES
* Everything ramps up from zero, so the operating point at t = 0 is trivial and the latches find
* their states in the transient. The reference current starts once the supply is up, as a
* reference block's would, and arrives on a line of about 1 pF (1 mm of wire and the
* source's own capacitance); fed from t = 0 it had pushed ibias above the ramping supply
* (doc/notes/corner-convergence.md).
* The 1.2 V supply comes up first, in 0.2 us, so that every level shifter's inputs are defined
* while vdd rises. With both ramping together, the solver stopped at slow at 0.62 us, with vddl
* near the threshold of the shifters' input devices.
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 0.2u {vddl})
vss vss 0 0
ibias vdd ibias pwl(0 0 1u 0 1.5u 10u)
cibias ibias vss 1p
vref_cm vcm_source 0 pwl(0 0 1u 1.5)
rvcm vcm_source vcm 100
rdac dac vin 1k

* CONTROLLER INPUTS
vrst rst_n_in 0 pwl(0 0 1.5u 0 1.502u {vddl})
ven en_in 0 pwl(0 0 2u 0 2.002u {vddl})
vskip cal_skip_in 0 pwl(0 0 1u {vddl*cal_skip})
vp5 p5_in 0 pwl(0 0 1u {vddl*preset5})
vp4 p4_in 0 pwl(0 0 1u {vddl*preset4})
vp3 p3_in 0 pwl(0 0 1u {vddl*preset3})
vp2 p2_in 0 pwl(0 0 1u {vddl*preset2})
vp1 p1_in 0 pwl(0 0 1u {vddl*preset1})
vp0 p0_in 0 pwl(0 0 1u {vddl*preset0})
aadc [rst_n_in en_in cal_skip_in p5_in p4_in p3_in p2_in p1_in p0_in cmp_n]
+ [rst_n en cal_skip p5 p4 p3 p2 p1 p0 cmp_n_d] bridge_in
.model bridge_in adc_bridge in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=100p fall_delay=100p

* CONTROLLER
* The 13.824 MHz master clock is an XSPICE digital source and reaches only the controller.
vclock_control clock_control 0 0
aclock clock_control clk master_clock
.model master_clock d_osc cntl_array=[-1 1] freq_array=[13.824e6 13.824e6] duty_cycle=0.5 init_phase=0
actrl [clk rst_n en cal_skip p5 p4 p3 p2 p1 p0 cmp_n_d]
+ [phi1 phi1e phi2 phi2e rs s0 s1 s2 s2e s2o t0 t1 t2 t0e t0o t1e t1o az latch
+ rst_int insel trim5 trim4 trim3 trim2 trim1 trim0 half cmp_pd done sync] controller
* Icarus acts on a clock edge at the next call from ngspice, the following falling edge; the
* outputs are then issued 40 ns after it. A delay longer than the half tick between the two
* keeps d_cosim from cutting the analog step back to the rising edge, which it did for every
* output with the default 1 ns (doc/notes/cosim-time-unit.md).
.model controller d_cosim delay=40n simulation="ivlng" sim_args=["$ROOT/build/cosim/autoscip_cosim.vvp"]
aout [phi1 phi1e phi2 phi2e rs s0 s1 s2 s2e s2o t0 t1 t2 t0e t0o t1e t1o az latch
+ rst_int insel trim5 trim4 trim3 trim2 trim1 trim0 half cmp_pd done sync]
+ [c_phi1 c_phi1e c_phi2 c_phi2e c_rs c_s0 c_s1 c_s2 c_s2e c_s2o c_t0 c_t1 c_t2 c_t0e c_t0o c_t1e c_t1o
+ c_az c_latch c_rst_int c_insel c_trim5 c_trim4 c_trim3 c_trim2 c_trim1 c_trim0 c_half c_cmp_pd
+ done_out sync_out] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

