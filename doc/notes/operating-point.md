# Whole-interpolator operating point

## Failure

The first 20 us tone runs at tt stopped before the transient began: gmin stepping and source stepping failed, and "Transient op failed, timestep too small" followed. One run that got through the transient operating point later stopped with "trouble with node vss#branch" at 2.4 us.

## Cause

29 cross-coupled level shifters, the comparator's latches and the node resets have no defined state with every supply up at t = 0, so the Newton iteration has many solutions to choose from.

## Fix

Every bench supply, the reference current, vcm and the DAC ramp from zero over 1 us, so the operating point at t = 0 is trivial. rst_n rises at 1.5 us and en at 2 us, after the supplies are up, and the latches settle in the transient. The sync timing of the stimulus generator follows (first running tick at 28.5 ticks).

At slow the tone run later stopped with "timestep too small" at 56 us, and a 40 us cut of it at 5.82 us, at an edge tick (phi2 and T0 rising), with ngspice naming node ibias. A 2 pF pad on ibias, or 100 MOhm across it, did not help (both stopped at 5.82 us or earlier). The fix is the option rshunt = 1e12, a 1 TOhm resistor from every node to ground, which gave the solver a path on the floating capacitor plates. It costs little accuracy: a copy capacitor that holds its charge for one Fs period loses about 6e-5 of it. rshunt = 1e9 and 1e11 also passed, but 1e9 would lose 6% of a copy's charge. gmin = 1e-10 and a looser abstol did not pass. Runs: the tone bench cut to 7 us at slow, one variant each.
