# Accumulator: the delayed copies' switch junctions bend phases 0 and 1

## Failure

With the class AB buffer, the accumulator testbench at tt (reshaped ota_int2) gave a residue of 0.61 mV against the 0.5 mV of the row accumulator_linearity. Phases 0 and 1 held it, and phase 2 stayed within 0.11 mV. The residue is a smooth bow that turns down at the top of the sweep (v2 about 0.6 V above vcm). Applied to the ideal output of the tone testbench it gives -65.6 dBc of THD (the testbench's new figure thd_share_dbc).

## Cause

Buses 0 and 1 take the delayed copies of x3, y3, x4 and y4, and bus 2 none. Each copy reaches its bus through a plate switch, and has a second switch from the same plate to vcm. While a bus shares its charge with the node, the drain junctions of these switches hang on it: four copies a bus, each with two branch-size transmission gates (W 1 um NMOS, W 3 um PMOS). Their capacitance changes with the node's level, so the charge that reaches the node is no longer a linear function of the sampled voltage. The direct branches have no switch on the bus side.

## What was tried

| Change (accumulator testbench, tt) | linearity_error_mv | thd_share_dbc | phase_gain_spread_pct |
|---|---|---|---|
| none | 0.610 | -65.6 | 0.074 |
| copies' vcm-side plate switch opens half a tick before the v2-side switch | 0.829 | -64.5 | 0.049 |
| copies' plate switches node-size (tgate_node, W 0.5 um NMOS, W 1.6 um PMOS) | 0.402 | -69.2 | 0.342 |
| the same with 10.6 fF of cap_cmim from buses 0 and 1 to vcm | 0.404 | -69.1 | 0.025 |

Opening the vcm-side switch first moved the copies' sampling instant half a tick nearer y2's kick of v2, which made it worse. The smaller switches take the bow down by a third, which supports the junctions as the cause. They also took about 11 fF off buses 0 and 1, which raised the gain of phases 0 and 1 by 0.35% against phase 2 and took the tone testbench's images from 54.6 to 49.9 dB (tt).

## Fix

The copies' plate switches are tgate_node, which settles each copy's charge within the T phase with a wide margin (row switch_node_ron, at most 10 kOhm). A 2.6 um square cap_cmim (10.6 fF) from bus 0 and from bus 1 to vcm stands in for the junction capacitance that they no longer add, so the pads as drawn still give the three phases one gain.

| Corner | linearity_error_mv | thd_share_dbc | phase_gain_spread_pct |
|---|---|---|---|
| tt | 0.404 | -69.1 | 0.025 |
| slow | 0.369 | -68.7 | 0.060 |
| fast | 0.363 | -69.1 | 0.086 |

The runs were `signoff sim signoff/autoscip.toml accumulator --corner tt,slow,fast` on the schematic. At the crossings the row is met too, at most 0.467 mV at ff_cold (doc/crossings.rst).

The tone testbench at tt with the smaller switches and without the trim caps gave -61.5 dBc of THD, against -59.8 dBc before. Its HD2 still sits in phases 0 and 1 (doc/thd-budget.rst).
