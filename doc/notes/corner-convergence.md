# Convergence of the whole-interpolator runs at slow and fast

## Failure

With reltol 1e-4, xtrtol 7 and rshunt 1e12, five calibrate samples at fast all stopped at 3.87 us ("timestep too small", node xdut.xup_rs.node, inside the level shifter of the node reset), after a 'time reversal in Icarus Shim VPI' at the first edges. At slow, in a run made with reltol 1e-3 (and rshunt) before the configuration went back to 1e-4, four of five samples printed time reversals near 2.28 us and sample 1 ran to 176.5 us before it stopped with "timestep too small". The calibrate bench has not been run at slow with reltol 1e-4. Sample 1's record ends 29 us short of the end of the run, so the post script gives no figure. At tt with reltol 1e-3, one sample of five printed time reversals at 190 us.

## First reading

The stops fell on edge ticks, where the level shifters switch with edges of a few tens of picoseconds, and ngspice named a level-shifter node or the reference input. Every time reversal followed a rejected time step right after a controller event: the co-simulated Icarus cannot step back, so ngspice printed the error and went on, and signoff voided the run.

## Cause found

Three causes, each found by cutting the tone deck at slow to a few microseconds and changing one thing at a time (scratch runs, reltol 1e-3):

- The co-simulated controller's outputs made d_cosim cut analog steps back after Icarus had moved on (cosim-time-unit.md). That gave the time reversals and, with a coarse Verilog unit alone, a stop at 8.43 us.
- Both supplies ramped together over 1 us, and the deck stopped at 0.62 us, with vddl near the threshold of the level shifters' input devices. With vddl up first (0.2 us), the same deck ran through the ramp. The reference current had also ramped from t = 0, which pushed ibias above the supply (1.67 V at 0.23 us with vdd at 0.70 V); it now starts at 1 us, as a reference block's would, though this change alone did not pass the ramp.
- With those mended, the deck stopped at 4.127 us, half a nanosecond after the controller's bridges began to switch phi2 off and T1 on. ngspice named node ibias, as in every stop before, but ibias sat still at 1.966 V: it is only the first free node of the netlist, which ngspice names when the whole Newton iteration fails, even with a step of 1e-20 s.

## Still open at slow

The stops at slow are not understood yet. They come at edges of the controller's outputs, at -40 C only, and which edge stops a run changes with anything that moves the time points. Each attempt on the tone deck at slow (scratch runs, reltol 1e-3 unless named):

| Attempt | Run | Outcome |
|---|---|---|
| reltol 1e-4 | cut to 4.3 us | stopped at 4.127 us, the same edge |
| abstol 1e-11 (ten times the default) | cut to 4.3 us | ran through |
| abstol 1e-10, vntol 1e-5 | cut to 4.3 us | ran through |
| abstol 1e-11 | whole tone and stopband runs of CI | stopped at 45.6 us and 64.6 us, right after output edges; in the next CI run (every control on level_up) at 43.4 us and 11.1 us, and the five calibrate samples between 2.4 and 78 us |
| abstol 1e-10; abstol 1e-11 with vntol 1e-5 | cut to 50 us | both stopped at 4.127 us again |
| bridge edges of 1 ns in place of 100 ps | cut to 50 us | stopped at 4.127 us |
| level shifter latch nodes of 10 fF in place of 2 fF | cut to 50 us, paused at 4.3 us | ran through 4.3 us; so did the unchanged deck paused there, so this shows nothing |

A Newton iteration that fails even at a step of 1e-20 s points at an element whose DC characteristic has no capacitance to tame it at that state, not at the time step. The next step is to find the device that does not converge at 4.127 us, by saving every device's terminal currents and charges at the last point accepted before 4.127 us, and the configuration keeps abstol 1e-11, which passed the first edge. The rows that need the slow corner stay on the pending list.

## Fix

vddl ramps in 0.2 us and vdd in 1 us; the reference current starts at 1 us and reaches 10 uA at 1.5 us, before rst_n and en, on a line of 1 pF; the controller's outputs have a 40 ns delay and a 10 ns Verilog unit (cosim-time-unit.md); and the configuration runs with reltol 1e-3 and abstol 1e-11 (above: this does not yet carry the slow corner through a whole run). A 10 pA tolerance moves at most 0.7 aC in a tick, against charge packets of about 100 fC; at tt, 12 us of samples moved by up to 0.13 mV between abstol 1e-12 and 1e-10 in the start-up transient. The whole runs at each corner are in the README's speed table.
