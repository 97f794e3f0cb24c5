integrator OTAs in the extracted loop: offset and open-loop gain over the output swing

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
von on 0 {vdd}
voff off 0 0
ibias vdd ibias 10u
vcm vcm 0 1.5
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias
vbuf_bias vdd ib_buf 0
vtrim_bias vdd ib_trim 0
vcmp_bias vdd ib_cmp 0

* LOOP IN PHI1
* The input select gives the loop vcm.
xloop vdd vss ib_int1 ib_int2 vcm vcm v1 v2
+ on off on off off on off on off on off on loop

* OUTPUT LEVEL
* Each virtual ground is driven from outside the extracted cell by its net name, so that each
* OTA keeps its own layout and every switch and capacitor on its output. A unit feedback from
* the output error holds each output at its target, less the OTA's offset. It is clamped at
* 50 mV so that the operating point has one solution. The open-loop gain is the output over
* the virtual ground in an AC run, which the feedback does not enter.
vtarget target 0 1.5
vshift1 target1 target 0
vshift2 target2 target 0
bfeed1 xloop.vg1 drive1 v = 0.05*tanh((v(v1) - v(target1))/0.05)
vac1 drive1 vcm dc 0 ac 1
bfeed2 xloop.vg2 drive2 v = 0.05*tanh((v(v2) - v(target2))/0.05)
vac2 drive2 vcm dc 0 ac 1

.control
set numdgt=10

* OFFSET SHIFT
* Each target is shifted by its output's error at vcm, so that the outputs reach their levels.
op
let shift = v(target) - v(v1)
alter vshift1 dc = $&shift
let shift = v(target) - v(v2)
alter vshift2 dc = $&shift

* LEVELS AND INPUTS
* Point 3 is the output at vcm, where the input less vcm is the offset.
dc vtarget 0.78 2.22 0.24
let k = 0
while k < 7
  let int1_level_$&k = v(v1)[k] - v(vcm)[k]
  let int2_level_$&k = v(v2)[k] - v(vcm)[k]
  let int1_input_$&k = v(xloop.vg1)[k] - v(vcm)[k]
  let int2_input_$&k = v(xloop.vg2)[k] - v(vcm)[k]
  print int1_level_$&k int2_level_$&k int1_input_$&k int2_input_$&k
  let k = k + 1
end

* GAIN
foreach point 0 1 2 3 4 5 6
  let target = 1.5 - 0.72 + 0.24*$point
  alter vtarget dc = $&target
  ac lin 1 1m 1m
  let int1_gain_$point = -real(v(v1)/v(xloop.vg1))
  let int2_gain_$point = -real(v(v2)/v(xloop.vg2))
  print int1_gain_$point int2_gain_$point
end
.endc
.end
