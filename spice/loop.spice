* Two-integrator loop at Fs: damped integrator (B, F) and lossless integrator (D), input G,
* feedback C and coupling A. Top plates (PLUS) face the virtual grounds.

.subckt loop vdd vss ib1 ib2 vin vcm v1 v2
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b rst_int rst_int_b insel insel_b

* INPUT SELECT
xsel_in vin vin_loop insel insel_b vdd vss tgate_wide
xsel_cm vcm vin_loop insel_b insel vdd vss tgate_wide

* DAMPED INTEGRATOR
xota1 vdd vss ib1 vcm vg1 v1 ota_int
xcb vg1 v1 cap_b
xrst1 vg1 v1 rst_int rst_int_b vdd vss tgate_wide

* F damps integrator 1: across B in phi1, emptied in phi2
xcf f_p f_q cap_f
xf_p1 f_p vg1 phi1e phi1e_b vdd vss tgate
xf_p2 f_p vcm phi2e phi2e_b vdd vss tgate
xf_q1 f_q v1 phi1 phi1_b vdd vss tgate
xf_q2 f_q vcm phi2 phi2_b vdd vss tgate

* G: input, inverting, into integrator 1 in phi1
xcg g_p g_q cap_g
xg_p1 g_p vg1 phi1e phi1e_b vdd vss tgate
xg_p2 g_p vcm phi2e phi2e_b vdd vss tgate
xg_q1 g_q vin_loop phi1 phi1_b vdd vss tgate
xg_q2 g_q vcm phi2 phi2_b vdd vss tgate

* C: feedback of v2, inverting, into integrator 1 in phi1
xcc c_p c_q cap_c
xc_p1 c_p vg1 phi1e phi1e_b vdd vss tgate
xc_p2 c_p vcm phi2e phi2e_b vdd vss tgate
xc_q1 c_q v2 phi1 phi1_b vdd vss tgate
xc_q2 c_q vcm phi2 phi2_b vdd vss tgate

* A: samples v1 in phi1, non-inverting into integrator 2 in phi2
xca a_p a_q cap_a
xa_p1 a_p vcm phi1e phi1e_b vdd vss tgate
xa_p2 a_p vg2 phi2e phi2e_b vdd vss tgate
xa_q1 a_q v1 phi1 phi1_b vdd vss tgate
xa_q2 a_q vcm phi2 phi2_b vdd vss tgate

* LOSSLESS INTEGRATOR
xota2 vdd vss ib2 vcm vg2 v2 ota_int2
xcd vg2 v2 cap_d
xrst2 vg2 v2 rst_int rst_int_b vdd vss tgate_wide

* WIRE ESTIMATES
cw_vg1 vg1 vss 8f
cw_vg2 vg2 vss 6f
cw_v1 v1 vss 25f
cw_v2 v2 vss 40f
cw_in vin_loop vss 10f
.ends loop
