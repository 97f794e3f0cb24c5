* Charge-sharing accumulator at 3Fs: the node is reset to vcm, then shares charge with one
* phase bus, and the buffer copies it to vout.

.subckt accumulator vdd vss ib_buf ib_trim vcm bus0 bus1 bus2 node vout
+ rs rs_b t0 t0_b t1 t1_b t2 t2_b
+ d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 half half_b

* PADS
* Each pad tops its phase up to the same node capacitance, so the three phases have one gain.
xpad0 bus0 vcm cap_pad0
xpad1 bus1 vcm cap_pad1
xpad2 bus2 vcm cap_pad2

* NODE
* The reset is two node switches in parallel. One alone left the node 3.5 mV off vcm after its
* two ticks at ss, 3.0 V, 125 C (doc/notes/ota_buf-reset-hot.md).
xreset_first node vcm rs rs_b vdd vss tgate_node
xreset_second node vcm rs rs_b vdd vss tgate_node
xt0 bus0 node t0 t0_b vdd vss tgate_node
xt1 bus1 node t1 t1_b vdd vss tgate_node
xt2 bus2 node t2 t2_b vdd vss tgate_node

* BUFFER AND TRIM
xbuf vdd vss ib_buf node vout trim ota_buf
xtrim vdd vss ib_trim trim d0 d1 d2 d3 d4 d5 dn0 dn1 dn2 dn3 dn4 dn5 half half_b trim_dac

* WIRE ESTIMATES
cw_node node vss 12f
cw_vout vout vss 30f
.ends accumulator
