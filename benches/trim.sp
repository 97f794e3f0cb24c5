trim DAC shift of the accumulator buffer output

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibuffer ib 0 2u
itrim ibt 0 2u

* FOLLOWER WITH TRIM DAC
vinput cm 0 1.5
rsource cm in 1k
x1 vdd 0 ib in out trim ota_buf
x2 vdd 0 ibt trim d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 half halfn trim_dac
cload out 0 5p
ccomparator out 0 20f

* CODE INPUTS
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vdn0 dn0 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0
vdn4 dn4 0 0
vdn5 dn5 0 0
vhalf half 0 0
vhalfn halfn 0 0

.control
op
let supply = v(vdd)
set supply = $&supply

* One input sweep (1.0, 1.5 and 2.0 V) for each case, taken as twice the code plus the half
* bit: codes 0, 63, 31 with half (mid code, nominally no shift), 31 and 32, in plots dc1 to dc5.
foreach word 0 126 63 62 64
  let word = $word
  let bit = word - 2*floor(word/2)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vhalf dc = $&high
  alter vhalfn dc = $&low
  let bit = floor(word/2) - 2*floor(word/4)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vd0 dc = $&high
  alter vdn0 dc = $&low
  let bit = floor(word/4) - 2*floor(word/8)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vd1 dc = $&high
  alter vdn1 dc = $&low
  let bit = floor(word/8) - 2*floor(word/16)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vd2 dc = $&high
  alter vdn2 dc = $&low
  let bit = floor(word/16) - 2*floor(word/32)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vd3 dc = $&high
  alter vdn3 dc = $&low
  let bit = floor(word/32) - 2*floor(word/64)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vd4 dc = $&high
  alter vdn4 dc = $&low
  let bit = floor(word/64) - 2*floor(word/128)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vd5 dc = $&high
  alter vdn5 dc = $&low
  dc vinput 1.0 2.0 0.5
end

* FIGURES AGAINST MID CODE AT THE SAME INPUT
let mid = (dc3.v(out) - dc3.v(in))*1e3
let lo = (dc1.v(out) - dc1.v(in))*1e3 - mid
let hi = (dc2.v(out) - dc2.v(in))*1e3 - mid
let code31 = (dc4.v(out) - dc4.v(in))*1e3
let code32 = (dc5.v(out) - dc5.v(in))*1e3
let shift_lo_1v0_mv = lo[0]
let shift_lo_1v5_mv = lo[1]
let shift_lo_2v0_mv = lo[2]
let shift_hi_1v0_mv = hi[0]
let shift_hi_1v5_mv = hi[1]
let shift_hi_2v0_mv = hi[2]
let half_span_mv = min(hi[1], -lo[1])
let lsb_mv = (hi[1] - lo[1])/63
let shift_spread_mv = max(vecmax(lo) - vecmin(lo), vecmax(hi) - vecmin(hi))
let half_step_mv = mid[1] - code31[1]
let msb_step_mv = code32[1] - code31[1]
let mid_offset_mv = mid[1]
print half_span_mv lsb_mv shift_spread_mv
print shift_lo_1v0_mv shift_lo_1v5_mv shift_lo_2v0_mv shift_hi_1v0_mv shift_hi_1v5_mv shift_hi_2v0_mv
print half_step_mv msb_step_mv mid_offset_mv
.endc
.end
