* Controls of the core at vdd, timed tick for tick as the controller issues them, for block
* benches that run without it. The including deck sets tick, period, edge and start, the
* beginning of period 0; the e copies sample in even periods. Each control and its complement
* are driven through 200 Ohm, in place of the level shifter.

.subckt phase out out_b first=0 ticks=1 repeat=36
vhigh high 0 pulse(0 {vdd} {start+first*tick-edge/2} {edge} {edge} {ticks*tick-edge} {repeat*tick})
vlow low 0 pulse({vdd} 0 {start+first*tick-edge/2} {edge} {edge} {ticks*tick-edge} {repeat*tick})
rhigh high out 200
rlow low out_b 200
.ends phase

* LOOP
xphi1 k_phi1 k_phi1_b phase first=0 ticks=13
xphi1e k_phi1e k_phi1e_b phase first=0 ticks=12
xphi2 k_phi2 k_phi2_b phase first=16 ticks=12
xphi2e k_phi2e k_phi2e_b phase first=16 ticks=11

* POLYPHASE NETWORKS AND NODE
xrs k_rs k_rs_b phase first=1 ticks=2 repeat=12
xs0 k_s0 k_s0_b phase first=28 ticks=23
xs1 k_s1 k_s1_b phase first=1 ticks=14
xs2 k_s2 k_s2_b phase first=13 ticks=2
xs2e k_s2e k_s2e_b phase first=1 ticks=14 repeat=72
xs2o k_s2o k_s2o_b phase first=37 ticks=14 repeat=72
xt0 k_t0 k_t0_b phase first=16 ticks=8
xt1 k_t1 k_t1_b phase first=28 ticks=8
xt2 k_t2 k_t2_b phase first=4 ticks=8
xt0e k_t0e k_t0e_b phase first=52 ticks=8 repeat=72
xt0o k_t0o k_t0o_b phase first=16 ticks=8 repeat=72
xt1e k_t1e k_t1e_b phase first=64 ticks=8 repeat=72
xt1o k_t1o k_t1o_b phase first=28 ticks=8 repeat=72

* SYNC
vsync sync 0 pulse(0 {vddl} {start-edge/2} {edge} {edge} {13*tick-edge} {period})
