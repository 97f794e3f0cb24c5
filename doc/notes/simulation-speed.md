# CPU time of the whole-interpolator runs

The budget is 15 CPU minutes for a tone run (about 253 Fs periods, 661 us). Each attempt to cut time points is recorded below. Every figure below comes from the tone bench cut to 12 us at tt, with the controller co-simulated.

| Attempt | Time points per Fs period | CPU per Fs period | Sample error against reltol 1e-4 |
|---|---|---|---|
| reltol 1e-4, 20 ticks with edges, trtol forced to 1 by ngspice | about 3500 (level shifters only) | not measured | reference |
| xtrtol = 7 | 1750 | 48 s | none |
| phases moved onto 12 edge ticks of 36 | 1260 | 45 s | none |
| reltol 1e-3 | about 700 | 25 s | 13 to 56 uV, rejected at slow (below) |
| reltol 1e-3, xtrtol = 30 | about 520 | 20 s | 0.17 to 0.55 mV, rejected |
| reltol 3e-3 | about 550 | 20 s | 0.11 to 0.59 mV, rejected |
| method = trap | none | none | stopped at 0.55 us, rejected |

- ngspice lowers trtol to 1 whenever XSPICE devices are present. The option xtrtol = 7 restores the usual value.
- A tick with an edge costs 45 to 80 time points. Most of them fall in the first 2 ns, where the bridge, the kit inverter and the level shifter switch. A tick without an edge costs about 7 points, 2 for each clock event.
- reltol 1e-3 kept the samples within 13 to 56 uV of reltol 1e-4 at tt, but at slow the tone, calibrate and accumulator benches stopped with "timestep too small" at node ibias (at 37 us, 2.1 us and 12.7 us), even with rshunt (operating-point.md). The accumulator bench cut to 20 us passed at slow with reltol 1e-4 and failed with reltol 1e-3, itl4 = 100 or maxord = 1. The configuration therefore runs with reltol 1e-4, xtrtol 7 and rshunt 1e12.

## Second round

Each figure below is from the tone deck cut to 12 us at tt (`tran 10n 12u`), run by ngspice alone in a scratch folder, one thread; CPU times were taken with two to eight such runs on the machine at once, so they compare only within a row's group.

| Attempt | Time points in 12 us (accepted, rejected) | Newton iterations | Outcome |
|---|---|---|---|
| reltol 1e-3, largest step 10 ns (set by tstep) | 2893, 480 | 12094 | reference |
| largest step 100 ns | 2085, 507 | 10520 | 26% fewer points per Fs period (504 against 680); rejected, because a rejected step then sends the co-simulation back by up to 47 ns (cosim-time-unit.md) and the deck stopped at 0.54 us with the new output delay |
| chgtol 1e-13 with abstol 1e-10 | 1905, 144 | 7035 | rejected: samples moved by 0.09 to 1.66 mV against the reference |
| abstol 1e-10 alone | 2889, 516 | 11643 | no gain |
| chgtol 1e-13 alone | 1907, 145 | 7319 | rejected; its samples were not compared, but it gave the pair's time points, and abstol alone changed them little |
| maxord 1, largest step 100 ns | 4957, 2792 | 27421 | rejected, slower |
| reltol 1e-4, largest step 100 ns | 4639, 1447 | 22439 | 2.5 times the time of reltol 1e-3 |
| output delay 40 ns in d_cosim, 10 ns Verilog unit (cosim-time-unit.md) | 2392, 390 | 9927 | kept: 17% fewer accepted points and no time reversal |

In 12 us at tt with reltol 1e-3, 558 MOS devices and 4037 circuit equations, 82% of the time went to loading the device models (about 4.2 ms for each Newton iteration, 7.5 us for each MOS device), 10% to factoring. Time points are set by the edges: a tick in which the controller's outputs switch costs about 40 points, and a tick that follows one another 40 as the OTAs settle; a quiet tick costs about 7 (the 10 ns largest step).

What was cut:

- Devices, tried and withdrawn: the ten controls that change only at start-up and in calibration took `level_up_static`, the latch of `level_up` without its output stage, 40 MOS devices fewer (7% of the 558). In the CI run with it, all five calibrate samples at tt and two of five at fast stopped with "timestep too small" at the first edges of those controls (the start of the search, done), where the same sample with `level_up` on every control ran through (scratch run of sample 1 at tt). Every control has `level_up` again.
- Time points: settling before the measured period cut from 50 to 30 Fs periods (609 us instead of 661 us for tone and stopband, 8%). The poles of H'(z) decay with 14.9 us (5.7 Fs periods), so 30 periods leave e^-5.2 of the start-up transient, and the reference H'(z) starts from the same first sample, so the track error does not depend on it.
- Points per Fs period: the 40 ns output delay removed the step cuts after every output change (17% fewer accepted points).
- reltol back to 1e-3 (2.5 times faster than 1e-4): 1e-4 stopped the slow corner at the same edge as 1e-3 (corner-convergence.md), so it bought nothing there.

The tone run is still about 4.5 times its 15-minute budget: the README's speed table gives the time of each whole-interpolator run of the last CI run (about 70 CPU minutes for tone at tt, 130485 time points, 560 per Fs period). The plan's estimate of about 220 time points per Fs period assumed quiet ticks; an edge tick alone costs about 40 here, and there are about a dozen a period.
