# Whole-interpolator operating point

## Failure

The first 20 us tone runs at tt stopped before the transient began: gmin stepping and source stepping failed, and "Transient op failed, timestep too small" followed. One run that got through the transient operating point later stopped with "trouble with node vss#branch" at 2.4 us.

## Cause

29 cross-coupled level shifters, the comparator's latches and the node resets have no defined state with every supply up at t = 0, so the Newton iteration has many solutions to choose from.

## Fix

Every bench supply, the reference current, vcm and the DAC ramp from zero over 1 us, so the operating point at t = 0 is trivial. rst_n rises at 1.5 us and en at 2 us, after the supplies are up, and the latches settle in the transient. The sync timing of the stimulus generator follows (first running tick at 28.5 ticks).

At slow the tone run later stopped at 56 us with "trouble with node ibias". The reference input had no capacitance of its own. We added 2 pF of pad and wiring on the bench's ibias node.
