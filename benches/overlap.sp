accumulator buffer input pair overlap

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibuffer ib 0 2u
itrim ibt 0 2u

* FOLLOWER WITH TRIM DAC AT MID CODE
vinput cm 0 1.5
rsource cm in 1k
x1 vdd 0 ib in out trim ota_buf
x2 vdd 0 ibt trim hi hi hi hi hi lo lo lo lo lo lo hi hi lo trim_dac
vhi hi 0 {vdd}
vlo lo 0 0
cload out 0 5p

.control
* The tail currents are read inside the kit's device subcircuits, which the schematic netlist
* keeps by name.
save v(in) v(out) @n.x1.xmpt.nsg13_hv_pmos[ids] @n.x1.xmnt.nsg13_hv_nmos[ids]
dc vinput 0.2 3.6 5m
let ptail = abs(@n.x1.xmpt.nsg13_hv_pmos[ids])
let ntail = abs(@n.x1.xmnt.nsg13_hv_nmos[ids])

* TAIL CURRENTS AGAINST MID-RANGE
meas dc ptail_mid find ptail when v(in)=1.5
meas dc ntail_mid find ntail when v(in)=1.5
let phalf = ptail_mid/2
let nhalf = ntail_mid/2
meas dc low_v when ntail=nhalf rise=1
meas dc high_v when ptail=phalf fall=last
let ptail_ua = ptail_mid*1e6
let ntail_ua = ntail_mid*1e6
print low_v high_v ptail_ua ntail_ua
.endc
.end
