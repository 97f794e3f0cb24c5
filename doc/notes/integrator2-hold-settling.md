# Second integrator not settled when the Y branches stop sampling

## Failure

In hold (phi1), v2 drives the Y branches of the polyphase networks. In the first cut, s2, s2e and s2o connected y2 and one copy each of y3 and y4 (51 units) at tick 13, and every Y branch stopped sampling two ticks later. v2 was then still 4.4 mV low at 0.9 V and 6.4 mV high at 2.1 V, about +0.9% of gain and -60.9 dBc of HD2 on its own.

## First fix

The delayed copies are free from tick 1 of their own period, so s2e and s2o now connect them from tick 1 to 15, and only y2 (26.55 units) connects at tick 13, because its top plate sits on bus 2, which serves T2 until tick 12.

## Second fix

The ota_int testbench now holds v2 at 0.6 V above and below vcm and drives the real polyphase networks with controls that copy the controller's phases (benches/phases.inc), with the accumulator pads on the buses. The kick of y2 at tick 13 is 33 to 66 mV, and v2 rings back with a time constant of about one tick (the hold loop's unity-gain frequency is 3.0 to 3.7 MHz with the real branches, stability testbench):

| Corner | Error at 2.1 V | Error at 0.9 V |
|---|---|---|
| tt | 3.13 mV | 2.55 mV |
| slow | 2.43 mV | 1.98 mV |
| fast | 4.58 mV | 3.86 mV |

These are from the ota_int testbench on the schematic: the error of v2 at tick 14.9 of the third period against its value at tick 12.5, just before y2 connects. The rows integrator2_hold_high and integrator2_hold_low (at most 0.5 mV) are missed, and the fix lies in ota_int2, which needs about 1.6 times its present hold bandwidth into the Y branches. ota_int2 was reshaped at the same current for more transconductance per microampere, and the loop's layout was redrawn with it (ota_int2-hold-bandwidth.md). The ota_int_hold testbench then gives 0.072 and 0.087 mV at tt, 0.088 and 0.005 mV at slow and 0.269 and 0.189 mV at fast (high and low, schematic, `signoff sim signoff/autoscip.toml ota_int_hold`), so both rows are met.
