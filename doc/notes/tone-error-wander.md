# Wandering error of the tone record

## Failure

Against H'(z), with gain and offset fitted out, the output samples of the tone run at tt carried an error shared by the three phases (correlation 0.93 to 0.94) that changed slowly over the record. Its mean per Fs period ran from -7.8 to +11.9 mV, and the last period lay 16.5 mV below the first, so the error was not periodic with the tone and the coherent FFT spread it over every harmonic (HD2 -45.7, HD4 -48.2, HD5 -52.6 dBc). The same deck with abstol 1e-12 instead of 1e-11 moved the samples by 2.66 mV rms.

## What was seen

The tone deck at tt was run with v1, v2 and the accumulator node saved, with the controller's outputs at one fixed lag (cosim-time-unit.md) and the other circuits unchanged. v1 at the end of phi1 and v2 at the end of phi2 were compared with the loop's difference equations driven by the loop's own input samples, over the 202 periods after settling:

| State | Gain against the equations | Residue, rms | Mean residue, first and last 10 periods | Residue binned by level |
|---|---|---|---|---|
| v1 | 1.0004 | 0.38 mV | +0.65, +0.42 mV | within 0.13 mV |
| v2 | 1.0056 | 0.27 mV | +0.14, +0.23 mV | within 0.11 mV |

In the tone run of the same circuit the output's mean error per period runs from -2.9 to +1.0 mV, and the first and the last period lie within 0.03 mV of each other.

## Cause

The wander came from the co-simulated controller, whose output lag changed from period to period with the 10 ns Verilog unit: each period's switches moved by a different fraction of a tick, and the charge that the branches took moved with them. The loop itself tracks its equations to a few tenths of a millivolt with no drift. The 0.56% of excess gain in v2 is the kick of y0 while phi2 still ran (loop-step-s0-overlap.md).

## Fix

The 1 ps co-simulation unit (cosim-time-unit.md). What is left of the error is static and set by the accumulator and its buffer (accumulator-reset-release.md), and the solver's share of it is small: the same tone run at tt with reltol 1e-4, abstol 1e-12 and vntol 1e-7 (`make tolerance`, ten times tighter than the configuration's) gave THD of -53.66 dBc against -53.81 dBc and a gain error of +0.0718 dB against +0.0732 dB, inside the 1 dB and 0.02 dB that CI's options may cost. Both runs were made before the whole-unit capacitors and the later start of s0. CI therefore keeps reltol 1e-3 and abstol 1e-11.
