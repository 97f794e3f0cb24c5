* Whole interpolator with its controller.

.include controller.inc

* INTERPOLATOR AND LOAD
xdut vdd vss vddl vin vcm ibias vout cmp_n
+ c_phi1 c_phi1e c_phi2 c_phi2e c_rs c_s0 c_s1 c_s2 c_s2e c_s2o
+ c_t0 c_t1 c_t2 c_t0e c_t0o c_t1e c_t1o c_az c_latch c_rst_int
+ c_insel c_trim5 c_trim4 c_trim3 c_trim2 c_trim1 c_trim0 c_half c_cmp_pd autoscip
cload vout 0 5p
