* autoscip: switched-capacitor IIR interpolator, 384 kHz in, 1.152 MHz out.
* The controller runs at 1.2 V outside this netlist; every control it drives arrives as a
* vddl-level net and crosses into the core through a kit inverter and a level_up.

.subckt autoscip vdd vss vddl vin vcm ibias vout cmp_n
+ c_phi1 c_phi1e c_phi2 c_phi2e c_rs c_s0 c_s1 c_s2 c_s2e c_s2o
+ c_t0 c_t1 c_t2 c_t0e c_t0o c_t1e c_t1o c_az c_latch c_rst_int
+ c_insel c_trim5 c_trim4 c_trim3 c_trim2 c_trim1 c_trim0 c_half c_cmp_pd

* BIAS
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias

* LEVEL SHIFTERS
xinv_phi1 c_phi1_b c_phi1 vddl vss sg13g2_inv_1
xup_phi1 vdd vss c_phi1 c_phi1_b phi1 phi1_b level_up
xinv_phi1e c_phi1e_b c_phi1e vddl vss sg13g2_inv_1
xup_phi1e vdd vss c_phi1e c_phi1e_b phi1e phi1e_b level_up
xinv_phi2 c_phi2_b c_phi2 vddl vss sg13g2_inv_1
xup_phi2 vdd vss c_phi2 c_phi2_b phi2 phi2_b level_up
xinv_phi2e c_phi2e_b c_phi2e vddl vss sg13g2_inv_1
xup_phi2e vdd vss c_phi2e c_phi2e_b phi2e phi2e_b level_up
xinv_rs c_rs_b c_rs vddl vss sg13g2_inv_1
xup_rs vdd vss c_rs c_rs_b rs rs_b level_up
xinv_s0 c_s0_b c_s0 vddl vss sg13g2_inv_1
xup_s0 vdd vss c_s0 c_s0_b s0 s0_b level_up
xinv_s1 c_s1_b c_s1 vddl vss sg13g2_inv_1
xup_s1 vdd vss c_s1 c_s1_b s1 s1_b level_up
xinv_s2 c_s2_b c_s2 vddl vss sg13g2_inv_1
xup_s2 vdd vss c_s2 c_s2_b s2 s2_b level_up
xinv_s2e c_s2e_b c_s2e vddl vss sg13g2_inv_1
xup_s2e vdd vss c_s2e c_s2e_b s2e s2e_b level_up
xinv_s2o c_s2o_b c_s2o vddl vss sg13g2_inv_1
xup_s2o vdd vss c_s2o c_s2o_b s2o s2o_b level_up
xinv_t0 c_t0_b c_t0 vddl vss sg13g2_inv_1
xup_t0 vdd vss c_t0 c_t0_b t0 t0_b level_up
xinv_t1 c_t1_b c_t1 vddl vss sg13g2_inv_1
xup_t1 vdd vss c_t1 c_t1_b t1 t1_b level_up
xinv_t2 c_t2_b c_t2 vddl vss sg13g2_inv_1
xup_t2 vdd vss c_t2 c_t2_b t2 t2_b level_up
xinv_t0e c_t0e_b c_t0e vddl vss sg13g2_inv_1
xup_t0e vdd vss c_t0e c_t0e_b t0e t0e_b level_up
xinv_t0o c_t0o_b c_t0o vddl vss sg13g2_inv_1
xup_t0o vdd vss c_t0o c_t0o_b t0o t0o_b level_up
xinv_t1e c_t1e_b c_t1e vddl vss sg13g2_inv_1
xup_t1e vdd vss c_t1e c_t1e_b t1e t1e_b level_up
xinv_t1o c_t1o_b c_t1o vddl vss sg13g2_inv_1
xup_t1o vdd vss c_t1o c_t1o_b t1o t1o_b level_up
xinv_az c_az_b c_az vddl vss sg13g2_inv_1
xup_az vdd vss c_az c_az_b az az_b level_up
xinv_latch c_latch_b c_latch vddl vss sg13g2_inv_1
xup_latch vdd vss c_latch c_latch_b latch latch_b level_up
xinv_rst_int c_rst_int_b c_rst_int vddl vss sg13g2_inv_1
xup_rst_int vdd vss c_rst_int c_rst_int_b rst_int rst_int_b level_up
xinv_insel c_insel_b c_insel vddl vss sg13g2_inv_1
xup_insel vdd vss c_insel c_insel_b insel insel_b level_up
xinv_trim5 c_trim5_b c_trim5 vddl vss sg13g2_inv_1
xup_trim5 vdd vss c_trim5 c_trim5_b trim5 trim5_b level_up
xinv_trim4 c_trim4_b c_trim4 vddl vss sg13g2_inv_1
xup_trim4 vdd vss c_trim4 c_trim4_b trim4 trim4_b level_up
xinv_trim3 c_trim3_b c_trim3 vddl vss sg13g2_inv_1
xup_trim3 vdd vss c_trim3 c_trim3_b trim3 trim3_b level_up
xinv_trim2 c_trim2_b c_trim2 vddl vss sg13g2_inv_1
xup_trim2 vdd vss c_trim2 c_trim2_b trim2 trim2_b level_up
xinv_trim1 c_trim1_b c_trim1 vddl vss sg13g2_inv_1
xup_trim1 vdd vss c_trim1 c_trim1_b trim1 trim1_b level_up
xinv_trim0 c_trim0_b c_trim0 vddl vss sg13g2_inv_1
xup_trim0 vdd vss c_trim0 c_trim0_b trim0 trim0_b level_up
xinv_half c_half_b c_half vddl vss sg13g2_inv_1
xup_half vdd vss c_half c_half_b half half_b level_up
xinv_cmp_pd c_cmp_pd_b c_cmp_pd vddl vss sg13g2_inv_1
xup_cmp_pd vdd vss c_cmp_pd c_cmp_pd_b cmp_pd cmp_pd_b level_up

* LOOP
xloop vdd vss ib_int1 ib_int2 vin vcm v1 v2
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b rst_int rst_int_b insel insel_b loop

* POLYPHASE NETWORKS
xpoly vdd vss vcm v1 v2 bus0 bus1 bus2
+ s0 s0_b s1 s1_b s2 s2_b s2e s2e_b s2o s2o_b t0 t0_b t1 t1_b t2 t2_b
+ t0e t0e_b t0o t0o_b t1e t1e_b t1o t1o_b polyphase

* ACCUMULATOR
xacc vdd vss ib_buf ib_trim vcm bus0 bus1 bus2 node vout
+ rs rs_b t0 t0_b t1 t1_b t2 t2_b
+ trim0 trim1 trim2 trim3 trim4 trim5 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b half half_b accumulator

* COMPARATOR
xcmp vdd vss ib_cmp vout vcm az az_b latch cmp_pd cmp_pd_b cmp_out comparator
xdown vddl vss cmp_out cmp_n level_down
.ends autoscip
