# Convergence of the whole-interpolator runs at slow and fast

## Failure

With reltol 1e-4, xtrtol 7 and rshunt 1e12, five calibrate samples at fast all stopped at 3.87 us ("timestep too small", node xdut.xup_rs.node, inside the level shifter of the node reset), after a 'time reversal in Icarus Shim VPI' at the first edges. At slow, in a run made with reltol 1e-3 (and rshunt) before the configuration went back to 1e-4, four of five samples printed time reversals near 2.28 us and sample 1 ran to 176.5 us before it stopped with "timestep too small". The calibrate bench has not been run at slow with reltol 1e-4. Sample 1's record ends 29 us short of the end of the run, so the post script gives no figure. At tt with reltol 1e-3, one sample of five printed time reversals at 190 us.

## Cause

Not found yet. The stops fall on edge ticks, where the level shifters switch with edges of a few tens of picoseconds, and ngspice names a level-shifter node or the reference input. Every time reversal follows a rejected time step right after a controller event: the co-simulated Icarus cannot step back, so ngspice prints the error and goes on, and signoff voids the run.

## Fix

Still open. The candidates are slower output edges in level_up (its cross-coupled pair switches hardest at fast), a smaller first step after each event, and fewer level shifters (simulation-speed.md). The rows at slow and fast stay on the pending list.
