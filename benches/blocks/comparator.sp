comparator threshold after auto-zero, by bisection over single decisions

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
ibias vdd ibias 10u
vcm_source cm_source 0 1.5
rcm cm_source vcm 100
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias
vint1_bias vdd ib_int1 0
vint2_bias vdd ib_int2 0
vbuf_bias vdd ib_buf 0
vtrim_bias vdd ib_trim 0

* BUFFER OUTPUT
* vcm plus the trial input, from 500 Ohm into 5 pF.
vinput input 0 1.5
rinput input vout 500
cinput vout 0 5p

* CONTROLS
* One search period from tick 0 as the controller times it: auto-zero in ticks 1 to 14 and the
* latch from tick 22, with 1 ns edges, powered up throughout.
.param tick={1/13.824e6} edge=1n
vaz az 0 pwl(0 0 {tick-edge/2} 0 {tick+edge/2} {vdd} {15*tick-edge/2} {vdd} {15*tick+edge/2} 0)
vaz_b az_b 0 pwl(0 {vdd} {tick-edge/2} {vdd} {tick+edge/2} 0 {15*tick-edge/2} 0 {15*tick+edge/2} {vdd})
vlatch latch 0 pwl(0 0 {22*tick-edge/2} 0 {22*tick+edge/2} {vdd})
vpd pd 0 0
vpd_b pd_b 0 {vdd}

xcmp vdd vss ib_cmp vout vcm az az_b latch pd pd_b out comparator
xdown vddl vss out cmp_n level_down

.control
set numdgt=10
save v(out) v(vdd)

* BISECTION
* Each trial is a fresh run that reads the output half way through tick 23, and a high output
* puts the threshold below the trial input.
let cmp_range_v = 20m
let low = -cmp_range_v
let high = cmp_range_v
let trial = 0
while trial < 14
  let middle = (low + high)/2
  let level = 1.5 + middle
  alter vinput dc = $&level
  tran 0.5n 1.70u 0 2n
  let decided = v(out)[length(v(out)) - 1] - v(vdd)[0]/2
  if decided > 0
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let cmp_offset_v = (low + high)/2
let cmp_resolution_v = high - low
print cmp_offset_v cmp_range_v cmp_resolution_v
.endc
.end
