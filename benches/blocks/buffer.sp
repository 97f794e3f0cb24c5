accumulator buffer with its trim DAC: offset, trim steps and gain

.include ../../spice/capacitors.spice
.include ../../spice/accumulator.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
von on 0 {vdd}
voff off 0 0
ibias vdd ibias 10u
vcm vcm 0 1.5
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias
vint1_bias vdd ib_int1 0
vint2_bias vdd ib_int2 0
vcmp_bias vdd ib_cmp 0

* ACCUMULATOR
* The node is driven, every node switch is open and the buses sit at vcm.
vnode node 0 1.5
xacc vdd vss ib_buf ib_trim vcm vcm vcm vcm node vout
+ off on off on off on off on
+ d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 half half_b accumulator
cload vout 0 5p
ccomparator vout 0 20f

* CODE INPUTS
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vdn0 dn0 0 {vdd}
vdn1 dn1 0 {vdd}
vdn2 dn2 0 {vdd}
vdn3 dn3 0 {vdd}
vdn4 dn4 0 {vdd}
vdn5 dn5 0 {vdd}
vhalf half 0 0
vhalf_b half_b 0 {vdd}

.control
set numdgt=10
op
let supply = v(vdd)
set supply = $&supply

* TRIM CASES
* Each case is twice the code plus the half bit: code 0, each bit alone, the half cell alone,
* and code 31 with the half cell, at which the gain is taken.
foreach word 0 2 4 8 16 32 64 1 63
  let word = $word
  let bit = word - 2*floor(word/2)
  let high = bit*$supply
  let low = (1 - bit)*$supply
  alter vhalf dc = $&high
  alter vhalf_b dc = $&low
  let j = 0
  while j < 6
    let bit = floor(word/2^(j+1)) - 2*floor(word/2^(j+2))
    let high = bit*$supply
    let low = (1 - bit)*$supply
    alter vd$&j dc = $&high
    alter vdn$&j dc = $&low
    let j = j + 1
  end
  op
  let vout_$word = v(vout) - v(vcm)
  print vout_$word
end
tf v(vout) vnode
let buf_gain = transfer_function
print buf_gain
.endc
.end
