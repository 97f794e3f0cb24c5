# Accumulator node reset at ss, 3.0 V, 125 C

## Failure

At the crossing ss_hot (ss, 3.0 V, 125 C, wcs passives) the ota_buf testbench gave `reset_error_mv = 15.05` against the 8 mV of the row buffer_reset. The worst case was the reset from 2.1 V back to vcm. The same bench gave 4.36 mV at tt_wcs and 6.52 mV at ff_low_hot, and 1.58, 4.69 and 4.31 mV at tt, slow and fast.

## Cause

Two slow elements sit in series at that corner, and the node switch is the larger part.

- The reset switch, one tgate_node, is at its highest on-resistance there (8.6 kOhm at 1.5 V, 9.39 kOhm worst in the tgate testbench). With the 3.2 pF node that is a time constant near 28 ns, so after the two ticks (145 ns) the node itself was still 3.5 mV above vcm.
- The buffer's crossover falls to 6.6 MHz at ss_hot (stability testbench, against 9.6 MHz at tt_wcs), and its output trailed the still moving node by another 11 mV.

Three variants of the testbench at ss_hot, not kept, separate the two:

| Variant | reset_error_mv at ss_hot |
|---|---|
| as drawn | 15.05 |
| reset by an ideal 100 Ohm switch | 6.89 |
| Miller capacitors 0.5 pF (cmim 18.2 x 18.2) in place of 0.6 pF | 7.38 |
| nulling resistors rppd 1/75 in place of 1/100 | 10.06 |

The smaller Miller capacitors cost too much margin: the stability testbench gave 57.5 degrees at ff_low_hot and below 60 at fast as well, against the row's 60.

## Fix

The node is reset by two tgate_node in parallel (spice/accumulator.spice), which halves the switch resistance. The transfer switches are unchanged. The second reset switch adds the junctions of one small gate to the node, which holds one terminal at vcm and is open whenever the node carries signal. The ota_buf testbench's copy of the node reset has the same pair.

| Figure (ota_buf testbench) | Limit | tt | slow | fast | ss_hot | ff_low_hot | ff_cold | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|---|
| reset_error_mv, before | at most 8 | 1.58 | 4.69 | 4.31 | 15.05 | 6.52 | 0.245 | 4.36 | 0.777 |
| reset_error_mv, after | at most 8 | 1.46 | 3.42 | 3.47 | 7.79 | 5.63 | 0.239 | 3.69 | 0.584 |
| release_mv, after | | 0.017 | 0.038 | 0.044 | 0.080 | 0.073 | 0.003 | 0.041 | 0.008 |

With the faster node the rising reset (0.9 V back to vcm) now sets the worst figure at ss_hot, from the buffer's slew and bandwidth alone, and it leaves only 0.2 mV of margin. A further cut needs more buffer current or a faster compensation, which the buffer's power and phase margin do not allow now.

The extra junctions barely move the accumulator's bow (row accumulator_linearity, at most 0.5 mV, already missed and pending):

| linearity_error_mv (accumulator testbench) | tt | slow | fast | ss_hot | ff_cold |
|---|---|---|---|---|---|
| one reset switch | 0.617 | 0.544 | | 0.489 | 0.814 |
| two reset switches | 0.618 | 0.549 | 0.579 | 0.489 | 0.817 |

The tone bench has not been rerun with the change.

The runs were `signoff sim benches/crossings.toml ota_buf --corner tt,slow,fast,ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs -j 3` and `signoff sim benches/crossings.toml accumulator --corner slow,fast,ff_cold -j 3` on the changed tree, and the accumulator deck at tt and ss_hot from a scratch copy with the same two switches. The figures before the change at tt and slow are those of ota_buf-class-ab.md, and at ss_hot and ff_cold those of doc/crossings.rst.
