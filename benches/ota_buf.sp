accumulator buffer settling, node reset and supply current

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vsupply_trim vddt 0 {vdd}
ibuffer ib 0 2u
itrim ibt 0 2u

* ACCUMULATOR NODE
* Steps of 0.5 V either way from vcm. Each slot lasts 2 us rather than the 868 ns of operation,
* so that the final value is not taken from a still moving output.
vstep cm 0 pwl(0 1.5 1u 1.5 1.002u 2.0 3u 2.0 3.002u 1.5 5u 1.5 5.002u 1.0 7u 1.0 7.002u 1.5 9u 1.5)
rsource cm in 1k
cnode in 0 3.2p

* BUFFER WITH TRIM DAC AT MID CODE
x1 vdd 0 ib in out trim ota_buf
x2 vddt 0 ibt trim hi hi hi hi hi lo lo lo lo lo lo hi hi lo trim_dac
vhi hi 0 {vdd}
vlo lo 0 0
cload out 0 5p
ccomparator out 0 20f

* ONE PAIR CONDUCTING
* A second buffer steps between 0.3 and 0.8 V and between 2.2 and 2.7 V, where one input pair is
* cut off at the slow corner. Its trim node carries the DAC's output capacitance at mid code
* (19 fF) instead of the DAC, whose current sources lose their headroom outside 1.0 to 2.0 V.
vsupply_single vdds 0 {vdd}
ibuffer_single ibs 0 2u
vstep_single cms 0 pwl(0 0.3 3u 0.3 3.002u 0.8 5u 0.8 5.002u 2.2 7u 2.2 7.002u 2.7 9u 2.7)
rsource_single cms ins 1k
cnode_single ins 0 3.2p
x3 vdds 0 ibs ins outs trims ota_buf
ctrim_single trims 0 19f
cload_single outs 0 5p
ccomparator_single outs 0 20f

* NODE RESET
* A copy of the accumulator node: a bus source shares onto the node through tgate_node in ticks 4
* to 11 of each 12-tick slot, and two tgate_node in parallel reset the node to vcm in ticks 1 and
* 2 of the next slot. The bus levels (moved 5 ns after each transfer opens) are 1.5, 2.1, 0.9,
* 1.8, 1.2 and 1.5 V, so the resets step the buffer by 0.6 V and 0.3 V either way, and the last
* one not at all.
.param tick={1/13.824e6} start=1u edge=1n move=5n
vsupply_reset vddr 0 {vdd}
vsupply_reset_trim vddrt 0 {vdd}
ibuffer_reset ibr 0 2u
itrim_reset ibrt 0 2u
vcm_source cmr 0 1.5
rcm cmr vcm 100
vbus busr 0 pwl(0 1.5 {start+12*tick+move} 1.5 {start+12*tick+move+edge} 2.1
+ {start+24*tick+move} 2.1 {start+24*tick+move+edge} 0.9 {start+36*tick+move} 0.9
+ {start+36*tick+move+edge} 1.8 {start+48*tick+move} 1.8 {start+48*tick+move+edge} 1.2
+ {start+60*tick+move} 1.2 {start+60*tick+move+edge} 1.5)
rbus busr bus 1k
xtransfer bus node k_t k_t_b vddr 0 tgate_node
xreset_first node vcm k_rs k_rs_b vddr 0 tgate_node
xreset_second node vcm k_rs k_rs_b vddr 0 tgate_node
cnode_reset node 0 3.2p
x4 vddr 0 ibr node outr trimr ota_buf
x5 vddrt 0 ibrt trimr hi hi hi hi hi lo lo lo lo lo lo hi hi lo trim_dac
cload_reset outr 0 5p
ccomparator_reset outr 0 20f

* Each control and its complement are driven through 200 Ohm with 1 ns edges, in place of the
* level shifter.
vt_high t_high 0 pulse(0 {vdd} {start+4*tick-edge/2} {edge} {edge} {8*tick-edge} {12*tick})
vt_low t_low 0 pulse({vdd} 0 {start+4*tick-edge/2} {edge} {edge} {8*tick-edge} {12*tick})
rt_high t_high k_t 200
rt_low t_low k_t_b 200
vrs_high rs_high 0 pulse(0 {vdd} {start+13*tick-edge/2} {edge} {edge} {2*tick-edge} {12*tick})
vrs_low rs_low 0 pulse({vdd} 0 {start+13*tick-edge/2} {edge} {edge} {2*tick-edge} {12*tick})
rrs_high rs_high k_rs 200
rrs_low rs_low k_rs_b 200

.save v(out) v(outs) i(vsupply) i(vsupply_trim)
.save v(x1.f1) v(x1.f2) v(x1.o1) v(x1.op) v(x1.on) v(x1.g1) v(x1.g2)
.save v(x3.f2) v(x3.on)
.save v(outr) v(node) v(vcm) v(x4.f2)
.tran 0.5n 9u

.control
run
meas tran supply_avg avg i(vsupply) from=0.5u to=0.99u
meas tran trim_avg avg i(vsupply_trim) from=0.5u to=0.99u
let supply_ua = -supply_avg*1e6
let trim_supply_ua = -trim_avg*1e6

* SETTLING
* Settled means within 50 uV (0.01% of 0.5 V) of the value 1.95 us after the step. The crossing
* is preset to 1 ms each time, so a measure that finds nothing shows as a huge settling time.
let starts = vector(4)
let starts[0] = 1u
let starts[1] = 3u
let starts[2] = 5u
let starts[3] = 7u
let settle = vector(4)
let k = 0
while k < 4
  let t0 = starts[k]
  let t1 = t0 + 1.95u
  meas tran final find v(out) at=$&t1
  let error = abs(v(out) - final)
  let last = 1m
  meas tran last when error=50u cross=last from=$&t0 to=$&t1
  let settle[k] = (last - t0)*1e9
  let k = k + 1
end

let single_starts = vector(2)
let single_starts[0] = 3u
let single_starts[1] = 7u
let single = vector(2)
let k = 0
while k < 2
  let t0 = single_starts[k]
  let t1 = t0 + 1.95u
  meas tran final find v(outs) at=$&t1
  let error = abs(v(outs) - final)
  let last = 1m
  meas tran last when error=50u cross=last from=$&t0 to=$&t1
  let single[k] = (last - t0)*1e9
  let k = k + 1
end

* INNER NODE SWING
* Least and greatest voltage of the folding nodes, the cascode outputs and the top source nodes
* over the four steps of each buffer. The one-pair buffer's figures carry an _one_pair suffix.
meas tran f1_min_v min v(x1.f1) from=0.99u to=9u
meas tran f1_max_v max v(x1.f1) from=0.99u to=9u
meas tran f2_min_v min v(x1.f2) from=0.99u to=9u
meas tran f2_max_v max v(x1.f2) from=0.99u to=9u
meas tran o1_min_v min v(x1.o1) from=0.99u to=9u
meas tran o1_max_v max v(x1.o1) from=0.99u to=9u
meas tran on_min_v min v(x1.on) from=0.99u to=9u
meas tran on_max_v max v(x1.on) from=0.99u to=9u
meas tran op_min_v min v(x1.op) from=0.99u to=9u
meas tran op_max_v max v(x1.op) from=0.99u to=9u
meas tran g1_min_v min v(x1.g1) from=0.99u to=9u
meas tran g2_min_v min v(x1.g2) from=0.99u to=9u
meas tran f2_min_one_pair_v min v(x3.f2) from=2.99u to=9u
meas tran f2_max_one_pair_v max v(x3.f2) from=2.99u to=9u
meas tran on_min_one_pair_v min v(x3.on) from=2.99u to=9u
meas tran on_max_one_pair_v max v(x3.on) from=2.99u to=9u

* RESET STEPS
* The error of each reset is read 1 ns before its switch starts to open, against the output at the
* end of the last reset, which starts from vcm and so holds only the offset. The release figure is
* how far the floating node has moved by the time the next transfer closes, less the same move of
* the last reset, whose switch charge is the same.
let resets = 6
let reset_error = vector(resets)
let release = vector(resets)
let k = 0
while k < resets
  let t_end = 1u + (12*k + 15)/13.824e6 - 1n
  let t_next = t_end + 1/13.824e6
  meas tran out_end find v(outr) at=$&t_end
  meas tran node_end find v(node) at=$&t_end
  meas tran node_next find v(node) at=$&t_next
  let reset_error[k] = out_end
  let release[k] = node_next - node_end
  let k = k + 1
end
let reset_error_all = (reset_error - reset_error[resets-1])*1e3
let release_all = (release - release[resets-1])*1e3
let reset_error_mv = vecmax(abs(reset_error_all))
let release_mv = vecmax(abs(release_all))
meas tran vcm_end find v(vcm) at=$&t_end
let reset_offset_mv = (reset_error[resets-1] - vcm_end)*1e3
meas tran f2_max_reset_v max v(x4.f2) from=1.5u to=7u
let k = 0
while k < resets
  let error_mv = reset_error_all[k]
  let release_case_mv = release_all[k]
  echo "reset $&k: error $&error_mv mV, release $&release_case_mv mV"
  let k = k + 1
end

let settle_ns = vecmax(settle)
let settle_one_pair_ns = vecmax(single)
print settle single
print supply_ua trim_supply_ua settle_ns settle_one_pair_ns reset_error_mv release_mv reset_offset_mv
.endc
.end
