# Whole-interpolator runs at slow: a NaN Newton solution at start-up and at controller edges

## Failure

At slow every whole-interpolator run stops with "timestep too small" a few nanoseconds after an edge of the controller's outputs. The tone testbench cut to 2.2 us at slow stops at 2.10208 us with a step of 1.25e-20 s and names node ibias. In the calibrate bench at slow (five mismatch samples, extracted loop, commit 6dd2031), samples 1 and 2 stopped at 1.607 and 1.600 us, before the controller had driven a single edge, and sample 3 at 117.842 us.

## Stops in the start-up: the buffer's input floated

Before enable the controller held every switch open, so the accumulator node, which is the buffer's input, was tied to nothing. The bias ramps from 1 us to 1.5 us, and while ib_buf came up the input pair of ota_buf pulled the node through its gate capacitance: in sample 1 the node went from 0.63 V at 1.5 us to 1.46 V at 1.595 us and back to 1.13 V at 1.607 us, while f2 fell by a volt in the last 3.5 ns step and o1a rose by 0.47 V. The buffer was a follower with a floating input, starting up at -40 C, and Newton diverged there.

The controller now closes the node reset (rs) while rst_n is low and while en is low, so the node sits at vcm while the bias starts. rs opens at the first clock edge after enable, as before, and every later output keeps its timing, so the tone, stopband and calibrate records after enable are unchanged in timing. Only the state before enable differs: the node and vout now start from vcm. `make search` still passes (603 runs, no code outside half an LSB, done_clocks_max 72.028).

| Run (calibrate at slow, cut to 4 us, seeds 1 to 12, deck written by signoff sim and rerun in ngspice) | Outcome |
|---|---|
| commit 6dd2031 | seeds 1 and 2 stopped at 1.607 and 1.600 us, seeds 3 to 12 ran to 4 us |
| node reset closed before enable | all twelve ran to 4 us |

## What the solver does at the stop

- With ngspice's debug flag set, every Newton iteration after the last accepted point reports "node ibias is nan". The whole solution is NaN, and ibias is only the first node that is not held by a source. The NaN iterate is the starting point of the next try, so no shorter step recovers. The step is cut by 8 from the minimum (1e-19 s), which gives the 1.25e-20 s of every stop. itl4 of 4 or 100 and gmin 1e-15 give the same stop with the same iteration count.
- The event list (`eprint`) of the 2.2 us run shows phi1, phi1e, s0 and trim5 switching at 2.102080 us, which is exactly the last accepted point. d_cosim stamps an output at the accepted point where it runs Icarus (here 2.062080 us, the first after the clock edge) and issues it 40 ns later. The circuit was quiet and the solver was taking its 10 ns cap, so the event fell on a point that the solver reached without cutting at it.
- In that case the dac_bridge ramp is not resolved. The same deck with the core replaced by 5 fF loads shows c_phi1 at 0 V at 2.102080 us and at 1.08 V at the next point, 4.9 ns later. With the output delay at 40.37 ns or 43.7 ns the step is cut at the event and the ramp is crossed in steps of at most 58 ps. In the 60 us tone runs the largest step across a sync edge was 4.07 ns with 40 ns (the run that stopped at 43.4 us) and 113 ps with 40.37 ns.

## What was cleared

| Test (slow) | Outcome |
|---|---|
| Controller outputs replayed as PWL sources with 100 ps edges, first edge at 2.1016, 2.1020 and 2.10208 us | ran to 2.6 us |
| Same, as time-dependent sources with no breakpoint (full swing inside one solver step) | ran to 2.3 us |
| 30 level_up cells with kit inverters and switch loads, each given a full swing within one 10 ns step | ran to 4 us, no NaN |
| One controller output held low at the core | holding phi1, s0 or trim5 passed, holding phi1e still stopped |
| Junction areas | all 138 MOS of the netlist carry ad, as, pd and ps |

The holding tests are not conclusive. A control run in which the core reads the bridge outputs through pass-through sources (no output held) also ran through, so any change of the matrix moves the Newton path enough to pass or fail. The level shifters alone never failed. No device of the core was found that needs a change.

## Runs with the two solver-side changes

| Deck (slow, reltol 1e-3, abstol 1e-11) | Output delay | Solver | Outcome | Time (user; wall for 60 us runs) |
|---|---|---|---|---|
| tone cut to 60 us | 40 ns | Sparse | stopped at 2.102 us | |
| tone cut to 60 us | 40.37 ns | Sparse | ran to 60 us | 200 s |
| tone cut to 60 us | 43.7 ns | Sparse | ran to 60 us | 192 s |
| tone cut to 200 us | 40.37 ns | Sparse | stopped at 159.51 us | 496 s |
| tone cut to 200 us | 43.7 ns | Sparse | stopped at 164.72 us | 489 s |
| tone cut to 200 us | 40 ns | KLU | stopped at 4.127 us | 10 s |
| calibrate, sample of seed 1, cut to 80 us | 40.37 ns | Sparse | stopped at 4.127 us | 13 s |
| calibrate, same | 40 ns | KLU | stopped at 13.68 us | 31 s |
| calibrate cut to 4.2 us; tone cut to 2.2 us | 40.37 ns; 40 ns | KLU | both ran through | |

The later stops are NaN stops of the same kind. At 164.72 us and 4.127 us the step was cut at the event (4.19 ns and 2.27 ns before it), so the edge was resolved and Newton still diverged. Both long tone stops fall at tick 16 after sync, when phi2, phi2e, t0 and t0o rise with vin near 1.9 V. The 4.127 us edge (phi2 off, T1 on) is the one of the first stops in the convergence note.

## Cause, as far as it is known

A controller edge makes the core switch several level shifters, their transmission gates and the charge on the accumulator or the trim DAC within one Newton solve. At -40 C, where the off devices conduct almost nothing, Newton sometimes diverges into a NaN, and the NaN then stays in every retry. Output events that land on an accepted point make this more likely, because the 100 ps edge is then taken within a full step. A non-commensurate output delay carries the tone run past every old stop (2.1, 3.0, 4.1, 11 and 43 us), but neither it nor KLU alone removes the divergence.

## Where the edge stops fall

Every edge stop of the calibrate runs at slow lies on an accepted time point that is exactly an output event of the controller (0.053 tick after a clock edge), and the solve after it fails. They fall at two ticks of the Fs period only:

| Run (calibrate, slow) | Stop | Tick after sync | Outputs that change |
|---|---|---|---|
| commit 6dd2031, sample 3 (scratch rerun, every node saved from 117.5 us) | 117.842 us | 16 | phi2, phi2e, t0, t0e or t0o rise |
| node reset closed before enable, sample 3 | 60.551 us | 16 | same |
| node reset closed before enable, sample 4 | 19.752 us | 28 | phi2 falls, s0, t1, t1e or t1o rise |
| node reset closed before enable, sample 5 | 53.606 us | 28 | same |

The 4.127 us stop of the tone deck (phi2 off, T1 on) and the two long tone stops (tick 16) in the tables above are the same two edges. At both, phi2 toggles in the loop while a T switch joins a bus to the node and the delayed copies (x3, y3 or x4, y4), whose two plates have floated since s2e or s2o opened, are connected on both sides at once. In the saved run of sample 3 the step before the stop was 7.12 ns, cut short to end on the event, and the length of the failed step after it is not recorded, so whether the bridges' 100 ps ramps fell inside one step there is not known. At the last accepted point no node lay outside 0 V to vdd, and the solver had been taking its 10 ns cap since the edge one tick earlier.

## Slower output edges, tried and not kept

With the node reset closed before enable, the tone testbench after calibration (tone_cal, slow, five mismatch samples) still stopped at enable in three samples of five, at 2.1016 us. The deck of sample 1, cut to 8 us and rerun in ngspice, stopped there with the bridges' 100 ps and 1 ns edges and ran through with 3 ns edges, and samples 3 and 4 ran through with 3 ns as well. 3 ns edges were therefore tried for every controller output:

| Deck (slow) | 100 ps | 1 ns | 2 ns | 3 ns | 5 ns |
|---|---|---|---|---|---|
| tone_cal sample 1, cut to 8 us | stop 2.102 us | stop 2.102 us | | runs | |
| tone_cal sample 1, to 200 us | | | | stop 110.68 us | |
| tone_cal samples 3 and 4, cut to 8 us | stop 2.102 us | | | run | |
| tone_cal, make thd-mismatch, samples 4 and 5 | | | | stop 70.97 and 16.28 us | |
| tone, cut to 6 us | runs | stop 1.602 us | runs | stop 3.261 us | runs |

The stops move with the edge time in both directions, so no edge time removes them, and 3 ns cost 1.41 times the CPU of 100 ps on the cut tone deck at tt (114.5 s and 7332 time points against 81.1 s and 6192, both decks side by side). The edges stay at 100 ps. Every one of these runs stopped with the same NaN solution, and the tone deck at slow stopping at 1.6 us with 1 ns edges shows that the start-up can still fail.

## Still open

The device or node whose evaluation first becomes NaN has not been found. Catching it needs the iterates of the failing Newton solve, which ngspice does not print. Which samples stop depends on the path: with the start-up mended, slow samples 1 and 2 calibrate and samples 3, 4 and 5 stop at the edges above, while samples 4 and 5 ran through on commit 6dd2031. The next things to try are at these two edges: driving each level_up from two kit inverters as the level_shift testbench does, so that neither shifter input is an ideal source that steps within one solve, and giving the delayed copies' plates a defined level between their s and t phases. The rows that need the slow corner stay pending.

## Runs

| Run | Samples | Outcome |
|---|---|---|
| `signoff sim signoff/autoscip.toml calibrate --corner slow --samples 5 -j 3`, deck cut to 5 us, commit 6dd2031 | 1 to 5 | samples 1 and 2 stopped at 1.607 and 1.600 us |
| `signoff sim signoff/autoscip.toml calibrate --corner slow --samples 5 -j 2`, node reset closed before enable | 1 to 5 | sample 1 offset_after_mv 0.708, sample 2 0.232, done_clocks 72.04 for both; samples 3, 4, 5 stopped (table above) |
| `signoff sim signoff/autoscip.toml calibrate --corner tt --samples 5 -j 1`, node reset closed before enable | 2 | offset_after_mv 0.471, done_clocks 72.04 (post script run on the record); the run was stopped with sample 1 at 62 us, and samples 3 to 5 were not run |
| the same tt deck rerun in ngspice, seed 3 | 3 | stopped by hand at 93 us without a stop of its own, short of the 178 us where it stopped on commit 6dd2031 |

## Also seen: trim DAC bias start-up

At slow the trim DAC's bias starts slowly. vbn is 0.11 V at 2 us, 0.60 V at 4 us and settles at 0.71 V near 5 us, and vcn reaches 0.81 V at 6 us and 1.12 V at 10 us (1.14 V final). The reference current reaches 10 uA at 1.5 us and enable comes at 2 us, so the sinks are off and the switch nodes float for the first microseconds after the preset code is loaded (trim DAC and bias alone, slow, scratch run).
