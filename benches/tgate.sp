transmission gate on-resistance

* SUPPLIES AND ENABLES
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* SWITCHES UNDER TEST
* Each gate sits between the level va and va plus 10 mV, so R_on is 10 mV over its current.
va a 0 1.5
vbranch b_branch a 10m
vnode b_node a 10m
vwide b_wide a 10m
xbranch a b_branch en enb vdd 0 tgate
xnode a b_node en enb vdd 0 tgate_node
xwide a b_wide en enb vdd 0 tgate_wide

.control
alter va dc = 0.8
op
let ron_tgate_0v8_kohm = -0.01/i(vbranch)/1000
let ron_tgate_node_0v8_kohm = -0.01/i(vnode)/1000
let ron_tgate_wide_0v8_kohm = -0.01/i(vwide)/1000
print ron_tgate_0v8_kohm ron_tgate_node_0v8_kohm ron_tgate_wide_0v8_kohm
alter va dc = 1.0
op
let ron_tgate_1v0_kohm = -0.01/i(vbranch)/1000
let ron_tgate_node_1v0_kohm = -0.01/i(vnode)/1000
let ron_tgate_wide_1v0_kohm = -0.01/i(vwide)/1000
print ron_tgate_1v0_kohm ron_tgate_node_1v0_kohm ron_tgate_wide_1v0_kohm
alter va dc = 1.5
op
let ron_tgate_1v5_kohm = -0.01/i(vbranch)/1000
let ron_tgate_node_1v5_kohm = -0.01/i(vnode)/1000
let ron_tgate_wide_1v5_kohm = -0.01/i(vwide)/1000
print ron_tgate_1v5_kohm ron_tgate_node_1v5_kohm ron_tgate_wide_1v5_kohm
alter va dc = 2.0
op
let ron_tgate_2v0_kohm = -0.01/i(vbranch)/1000
let ron_tgate_node_2v0_kohm = -0.01/i(vnode)/1000
let ron_tgate_wide_2v0_kohm = -0.01/i(vwide)/1000
print ron_tgate_2v0_kohm ron_tgate_node_2v0_kohm ron_tgate_wide_2v0_kohm
alter va dc = 2.2
op
let ron_tgate_2v2_kohm = -0.01/i(vbranch)/1000
let ron_tgate_node_2v2_kohm = -0.01/i(vnode)/1000
let ron_tgate_wide_2v2_kohm = -0.01/i(vwide)/1000
print ron_tgate_2v2_kohm ron_tgate_node_2v2_kohm ron_tgate_wide_2v2_kohm

* WORST OVER THE SWING
dc va 0.8 2.2 0.05
let ron_tgate_max_kohm = vecmax(-0.01/i(vbranch)/1000)
let ron_tgate_node_max_kohm = vecmax(-0.01/i(vnode)/1000)
let ron_tgate_wide_max_kohm = vecmax(-0.01/i(vwide)/1000)
print ron_tgate_max_kohm ron_tgate_node_max_kohm ron_tgate_wide_max_kohm
.endc
.end
