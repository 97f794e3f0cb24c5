# Controller co-simulation: where the master clock lives

## Failure

With the 13.824 MHz clock as an XSPICE `d_osc` and no supply ramp, the first whole-interpolator run at tt printed "time reversal in Icarus Shim VPI" at several clock edges and crawled (1.8 us of simulated time in two minutes). The clock then moved into the co-simulated Verilog as `always #(half period) clk = ~clk`. The reversals stopped, but every tick with an output change cost about 200 time points, and the bridged outputs toggled three times at one instant (`phi1` rose, fell and rose at 28.53 ticks).

## Cause

Icarus cannot step back in time. A Verilog-internal clock makes every Verilog event a hard synchronisation point for the analog solver, and the outputs of the irreversible `d_cosim` were replayed around those points. The reversals of the first run came from the failed operating point (see operating-point.md), which made the solver reject steps right after clock events.

## Fix

The clock is a `d_osc` digital source again, which only the controller reads, and the supplies ramp from zero (operating-point.md). Outputs are registered in the RTL, so each changes exactly once on a clock edge. Run: a 12 us tone run at tt (`tone.sp` cut to 12 us) printed no reversal, with about 7 time points in a tick without edges.
