# CPU time of the whole-interpolator runs

The budget is 15 CPU minutes for a tone run (about 253 Fs periods, 661 us). We recorded each attempt to cut time points. Every figure below comes from the tone bench cut to 12 us at tt, with the controller co-simulated.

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

The tone run is far over budget. At tt with reltol 1e-4 it needs about 45 CPU seconds per Fs period, about 3 hours for the whole run; with reltol 1e-3 it needed about 25 s per period. The devices are about 560 MOS, half of them in the 29 level shifters and their kit inverters. We have not cut devices yet. The next step is to share level shifters between controls that switch together and to drop the output inverters of the shifters that drive static controls.
