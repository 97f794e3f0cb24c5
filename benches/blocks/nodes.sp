accumulator node capacitance in each transfer state, and the unit cells of the capacitors

.include ../../spice/capacitors.spice
.include ../../spice/polyphase.spice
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

* POLYPHASE NETWORKS AND ACCUMULATOR
* The integrator outputs sit at vcm, so every far plate is at AC ground, and the node carries
* the test source. The trim DAC holds code 31 with the half cell.
vv1 v1 0 1.5
vv2 v2 0 1.5
vnode node 0 dc 1.5 ac 1
xpoly vdd vss vcm v1 v2 bus0 bus1 bus2
+ s0 s0_b s1 s1_b s2 s2_b s2e s2e_b s2o s2o_b t0 t0_b t1 t1_b t2 t2_b
+ t0e t0e_b t0o t0o_b t1e t1e_b t1o t1o_b polyphase
xacc vdd vss ib_buf ib_trim vcm bus0 bus1 bus2 node vout
+ rs rs_b t0 t0_b t1 t1_b t2 t2_b
+ on on on on on off off off off off off on on off accumulator
cload vout 0 5p
ccomparator vout 0 20f

* SWITCH CONTROLS
vrs rs 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs2e s2e 0 0
vs2o s2o 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt0e t0e 0 0
vt0o t0o 0 0
vt1e t1e 0 0
vt1o t1o 0 0
brs_b rs_b 0 v = v(on) - v(rs)
bs0_b s0_b 0 v = v(on) - v(s0)
bs1_b s1_b 0 v = v(on) - v(s1)
bs2_b s2_b 0 v = v(on) - v(s2)
bs2e_b s2e_b 0 v = v(on) - v(s2e)
bs2o_b s2o_b 0 v = v(on) - v(s2o)
bt0_b t0_b 0 v = v(on) - v(t0)
bt1_b t1_b 0 v = v(on) - v(t1)
bt2_b t2_b 0 v = v(on) - v(t2)
bt0e_b t0e_b 0 v = v(on) - v(t0e)
bt0o_b t0o_b 0 v = v(on) - v(t0o)
bt1e_b t1e_b 0 v = v(on) - v(t1e)
bt1o_b t1o_b 0 v = v(on) - v(t1o)

* UNIT CELLS
* One cell of the polyphase networks' size and one of the extracted loop's, whose size is
* given by a .param line from the netlist ahead of this deck.
vunit_array unit_array 0 dc 0 ac 1
xunit_array unit_array 0 cap_cmim w={cap_side} l={cap_side}
vunit_loop unit_loop 0 dc 0 ac 1
xunit_loop unit_loop 0 cap_cmim w={loop_cell_w} l={loop_cell_l}

.control
set numdgt=10
op
let supply = v(vdd)
set supply = $&supply

* TRANSFER STATES
* Each state is a word of control bits in the order rs s0 s1 s2 s2e s2o t0 t1 t2 t0e t0o t1e
* t1o, from bit 0 up, held as the controller holds them in that slot:
*   576   t0 with t0e
*   1088  t0 with t0o
*   2178  t1 with t1e, s0 closed
*   4226  t1 with t1o, s0 closed
*   278   t2, with s0, s1 and s2e closed
foreach word 576 1088 2178 4226 278
  let word = $word
  let j = 0
  foreach control rs s0 s1 s2 s2e s2o t0 t1 t2 t0e t0o t1e t1o
    let bit = floor(word/2^j) - 2*floor(word/2^(j+1))
    let level = bit*$supply
    alter v$control dc = $&level
    let j = j + 1
  end
  ac lin 1 10k 10k
  let node_cap_$word = -imag(i(vnode))/(2*pi*10k)
  print node_cap_$word
end
let unit_array_f = -imag(i(vunit_array))/(2*pi*10k)
let unit_loop_f = -imag(i(vunit_loop))/(2*pi*10k)
print unit_array_f unit_loop_f
.endc
.end
