# CPU time of the whole-interpolator runs

The budget is 15 CPU minutes for a tone run (about 253 Fs periods, 661 us). We recorded each attempt to cut time points. Every figure below comes from the tone bench cut to 12 us at tt, with the controller co-simulated.

| Attempt | Time points per Fs period | CPU per Fs period | Sample error against reltol 1e-4 |
|---|---|---|---|
| reltol 1e-4, 20 ticks with edges, trtol forced to 1 by ngspice | about 3500 (level shifters only) | not measured | reference |
| xtrtol = 7 | 1750 | 48 s | none |
| phases moved onto 12 edge ticks of 36 | 1260 | 45 s | none |
| reltol 1e-3 | about 700 | 25 s | 13 to 56 uV |
| reltol 1e-3, xtrtol = 30 | about 520 | 20 s | 0.17 to 0.55 mV, rejected |
| reltol 3e-3 | about 550 | 20 s | 0.11 to 0.59 mV, rejected |
| method = trap | none | none | stopped at 0.55 us, rejected |

- ngspice lowers trtol to 1 whenever XSPICE devices are present. The option xtrtol = 7 restores the usual value.
- A tick with an edge costs 45 to 80 time points. Most of them fall in the first 2 ns, where the bridge, the kit inverter and the level shifter switch. A tick without an edge costs about 7 points, 2 for each clock event.
- The configuration now runs with reltol 1e-3 and xtrtol 7. The error of 13 to 56 uV per sample is below 1e-4 of full scale.

The tone run is still far over budget. At tt it needs about 25 CPU seconds per Fs period, about 105 minutes for the whole run. A slow-corner run failed at 56 us after 20.2 CPU minutes (see operating-point.md), about 22 s per microsecond, so a whole run there would take about 4 hours. The devices are about 560 MOS, half of them in the 29 level shifters and their kit inverters. We have not cut devices yet. The next step is to share level shifters between controls that switch together and to drop the output inverters of the shifters that drive static controls.
