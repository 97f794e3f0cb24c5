* Polyphase output networks. Direct branches x0..x2 and y0..y2 sit on the phase buses and sample
* v1 and v2 in s0..s2. x3, x4, y3 and y4 hold a charge for one Fs period, so each has an even
* and an odd copy that samples in s2 and gives its charge in T0 or T1 of the next period.

.subckt polyphase vdd vss vcm v1 v2 bus0 bus1 bus2
+ s0 s0_b s1 s1_b s2 s2_b s2e s2e_b s2o s2o_b t0 t0_b t1 t1_b t2 t2_b
+ t0e t0e_b t0o t0o_b t1e t1e_b t1o t1o_b

* BUS RESET
xbus0 bus0 vcm s0 s0_b vdd vss tgate
xbus1 bus1 vcm s1 s1_b vdd vss tgate
xbus2 bus2 vcm s2 s2_b vdd vss tgate

* DIRECT BRANCHES
xcx0 bus0 qx0 cap_x0
xx0_s qx0 v1 s0 s0_b vdd vss tgate
xx0_t qx0 vcm t0 t0_b vdd vss tgate
xcy0 bus0 qy0 cap_y0
xy0_s qy0 v2 s0 s0_b vdd vss tgate
xy0_t qy0 vcm t0 t0_b vdd vss tgate

xcx1 bus1 qx1 cap_x1
xx1_s qx1 v1 s1 s1_b vdd vss tgate
xx1_t qx1 vcm t1 t1_b vdd vss tgate
xcy1 bus1 qy1 cap_y1
xy1_s qy1 v2 s1 s1_b vdd vss tgate
xy1_t qy1 vcm t1 t1_b vdd vss tgate

xcx2 bus2 qx2 cap_x2
xx2_s qx2 v1 s2 s2_b vdd vss tgate
xx2_t qx2 vcm t2 t2_b vdd vss tgate
xcy2 bus2 qy2 cap_y2
xy2_s qy2 v2 s2 s2_b vdd vss tgate
xy2_t qy2 vcm t2 t2_b vdd vss tgate

* DELAYED BRANCHES INTO PHASE 0
xcx3e px3e qx3e cap_x3
xx3e_ps px3e vcm s2e s2e_b vdd vss tgate_node
xx3e_pt px3e bus0 t0e t0e_b vdd vss tgate_node
xx3e_qs qx3e v1 s2e s2e_b vdd vss tgate
xx3e_qt qx3e vcm t0e t0e_b vdd vss tgate
xcx3o px3o qx3o cap_x3
xx3o_ps px3o vcm s2o s2o_b vdd vss tgate_node
xx3o_pt px3o bus0 t0o t0o_b vdd vss tgate_node
xx3o_qs qx3o v1 s2o s2o_b vdd vss tgate
xx3o_qt qx3o vcm t0o t0o_b vdd vss tgate

xcy3e py3e qy3e cap_y3
xy3e_ps py3e vcm s2e s2e_b vdd vss tgate_node
xy3e_pt py3e bus0 t0e t0e_b vdd vss tgate_node
xy3e_qs qy3e v2 s2e s2e_b vdd vss tgate
xy3e_qt qy3e vcm t0e t0e_b vdd vss tgate
xcy3o py3o qy3o cap_y3
xy3o_ps py3o vcm s2o s2o_b vdd vss tgate_node
xy3o_pt py3o bus0 t0o t0o_b vdd vss tgate_node
xy3o_qs qy3o v2 s2o s2o_b vdd vss tgate
xy3o_qt qy3o vcm t0o t0o_b vdd vss tgate

* DELAYED BRANCHES INTO PHASE 1
xcx4e px4e qx4e cap_x4
xx4e_ps px4e vcm s2e s2e_b vdd vss tgate_node
xx4e_pt px4e bus1 t1e t1e_b vdd vss tgate_node
xx4e_qs qx4e v1 s2e s2e_b vdd vss tgate
xx4e_qt qx4e vcm t1e t1e_b vdd vss tgate
xcx4o px4o qx4o cap_x4
xx4o_ps px4o vcm s2o s2o_b vdd vss tgate_node
xx4o_pt px4o bus1 t1o t1o_b vdd vss tgate_node
xx4o_qs qx4o v1 s2o s2o_b vdd vss tgate
xx4o_qt qx4o vcm t1o t1o_b vdd vss tgate

xcy4e py4e qy4e cap_y4
xy4e_ps py4e vcm s2e s2e_b vdd vss tgate_node
xy4e_pt py4e bus1 t1e t1e_b vdd vss tgate_node
xy4e_qs qy4e v2 s2e s2e_b vdd vss tgate
xy4e_qt qy4e vcm t1e t1e_b vdd vss tgate
xcy4o py4o qy4o cap_y4
xy4o_ps py4o vcm s2o s2o_b vdd vss tgate_node
xy4o_pt py4o bus1 t1o t1o_b vdd vss tgate_node
xy4o_qs qy4o v2 s2o s2o_b vdd vss tgate
xy4o_qt qy4o vcm t1o t1o_b vdd vss tgate

* BUS TRIM
* The copies' plate switches are the small node size, because the junctions that they hang on a
* bus while it shares charge with the node bent the transfer of phases 0 and 1. The linear
* 10.6 fF below stands in for the junction capacitance that they no longer add, so that the
* three phases keep one gain with the pads as drawn.
xtrim0 bus0 vcm cap_cmim w=2.6u l=2.6u
xtrim1 bus1 vcm cap_cmim w=2.6u l=2.6u

* WIRE ESTIMATES
cw_bus0 bus0 vss 15f
cw_bus1 bus1 vss 15f
cw_bus2 bus2 vss 10f
.ends polyphase
