# ota_buf: folding node f2 rails during a falling slew

## Failure

The tone run at slow stopped with "timestep too small" at 43.376 us, 186 ns after the edge where phi2 turns off and T1 turns on. vout was slewing from 1.49 to 1.90 V, and the buffer's folding node f2 went 0.26 V, 2.40 V and 0.33 V within 70 ns, falling 1.0 V in the last accepted step. The same stop came back in the tone testbench cut to 60 us at slow, run on a clean copy of the committed sources.

The ota_buf testbench now prints the least and greatest voltage of the inner nodes over its four steps. Before the fix, f2 rose to 2.93 V at slow (vdd 3.0 V), 2.77 V at tt and 2.37 V at fast, in every falling step and in the overshoot at the end of every rising step. The other inner nodes stayed in their range (o2 0.19 to 0.85 V at slow, o1, f1, g1 and g2 within about 0.1 V of their bias).

## Cause

The bottom mirror MN4 copies MN3, which carries the current of the top source MP3 less the NMOS pair's share plus the PMOS pair's share through MP2. When the output lies above the input, MP1 takes the whole 5 uA of the PMOS tail into f2, while MN4 sinks only 6 - 5 = 1 uA. The surplus of 4 uA cuts off the cascode MN6 and charges f2 up to the tail node, where MP1 drops into triode. When the error changes sign, f2 falls back by about 2 V within 20 to 30 ns and MN6 turns on again with o2 high.

## First fix, withdrawn

A diode-connected NMOS MNX2 (W/L 1/1) is placed from f2 to vss, and a matched MNX1 on f1 keeps the leakage and load of the fold balanced. At the fold bias of about 0.2 V the diodes are off (3.3 nA each at fast against 6 uA in each fold branch), and they take the PMOS pair's surplus near 0.9 V. Settling, margin, overlap and trim span did not move.

| Figure (testbench, corner) | Limit | Before, slow | After, slow | After, tt | After, fast |
|---|---|---|---|---|---|
| f2_max_v (ota_buf) | | 2.928 V | 0.924 V | 0.899 V | 0.850 V |
| f2_min_v (ota_buf) | | 0.103 V | 0.103 V | 0.131 V | 0.164 V |
| f2_max_one_pair_v (ota_buf) | | 1.694 V | 0.845 V | 0.835 V | 0.563 V |
| o2_min_v, o2_max_v (ota_buf) | | 0.191, 0.854 V | 0.191, 0.854 V | 0.202, 0.755 V | 0.221, 0.640 V |
| settle_ns (ota_buf) | 500 ns | 439.0 | 439.2 | 340.0 | 347.7 |
| settle_one_pair_ns (ota_buf) | 500 ns | 413.1 | 413.2 | 359.2 | 321.6 |
| supply_ua (ota_buf) | about 45 uA | 44.23 | 44.23 | 44.45 | 44.66 |
| stability_buffer | at least 60 deg | 88.5 | 88.4 | 79.0 | 66.6 |
| trim_span | at least 40 mV | 51.2 | 51.2 | 47.2 | 43.5 |
| buffer_overlap_low, high | at most 1.1 V, at least 1.9 V | 0.731, 2.194 V | 0.731, 2.194 V | | |

Two other clamps were tried in the testbench. A PMOS with its gate on vss and its source and well on f2 (W/L 1/0.5) held f2 at 1.08 V at slow and leaked 11 nA at fast. The same NMOS diode with L = 0.5 um held f2 at 0.87 V and leaked 5.2 nA.

## Still open: the whole tone run at slow

The tone testbench cut to 60 us at slow, on the clean copy of the committed sources with the configuration's solver settings, does not yet run to its end with the clamp. It stops earlier, at instants where every node of the buffer sits still.

| Buffer | Run stopped at | Buffer at the stop |
|---|---|---|
| no fold clamp | 43.376 us | f2 fell from 1.35 to 0.33 V in the last step |
| NMOS diodes, W/L 1/0.5 | 2.102 us | f2 at 0.185 V; no node moved more than 15 mV in the last 50 ns |
| NMOS diodes, W/L 1/1 | 3.046 us | f2 at 0.185 V, vout at 1.494 V |

With W/L 1/0.5 in the present work tree, which also holds a new co-simulation time unit, the run stopped at 4.127 us, the edge of the first stops in the convergence note. The unclamped buffer passed 2.2 us in the same deck. These three stops fall 4 to 8 ns after a rising edge of the master clock (clock periods 29, 42 and 57), and in the run that stopped at 2.102 us no output of the controller moved in the last 70 ns. The fold clamp removes the rail and the stop that it caused, but the slow run stops at whichever edge its time points happen to make fail, as the convergence note records. The rows that need the slow corner stay pending.

## Withdrawn

With the clamps in place the tone testbench cut to 24 us (`make speed`) stopped at tt as well, at 1.538 us, just after the reference current arrived; with the buffer of the first cut the same deck ran through in the same tree. The clamps are therefore not in the design, the row buffer_fold_swing (f2 at most 1.2 V) is missed with f2 at 2.93 V at slow, and the fold needs a fix that the solver can carry through the start-up.

