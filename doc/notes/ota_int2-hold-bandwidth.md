# ota_int2: hold bandwidth into the Y branches

## Failure

In hold, y2 connects to v2 at tick 13 and every Y branch stops sampling at tick 15. With the first ota_int2 (tail 10 uA, output stage 30 uA with a W/L 30/2 device, Cc 2.4 pF, about 13 kOhm) v2 had not recovered from the kick of y2 by then. The ota_int testbench gave these errors against the 0.5 mV of the rows integrator2_hold_high and integrator2_hold_low:

| Corner | Error at 2.1 V | Error at 0.9 V |
|---|---|---|
| tt | 3.11 mV | 2.54 mV |
| slow | 2.42 mV | 1.97 mV |
| fast | 4.58 mV | 3.86 mV |

The stability testbench gave a hold unity-gain frequency of only 3.38 MHz at tt, 2.99 MHz at fast and 3.64 MHz at slow.

## Cause

Both stages spent their current in strong inversion. At tt the output device gave 0.26 mS at 30 uA (gm/Id about 8.6) and each input device 61 uS at 5 uA, so the Miller capacitor had to be 2.4 pF to hold the output pole of the 8.4 pF load above the unity-gain frequency. At fast (125 C) gm/Id of the output device fell to 7.3, which made that corner the slowest. The hold loop settles with a time constant near 0.7 tick, so two ticks after the kick about 6% of it is left.

## Fix

The supply current stays at 42 uA, because the two integrator OTAs already draw 244 uW of the 250 uW budget at tt. The devices were reshaped for more transconductance per microampere instead:

- The output device is W/L 60/1 instead of 30/2, on the same gate area, and the mirror M3 and M4 is W/L 10/1, one sixth of it, so the first stage still sees matched drains. The output device now gives 0.45 mS at tt.
- The input pair is W/L 60/1 instead of 20/1, 85 uS per side at tt.
- Cc is 1.2 pF (cap_cmim 28 x 28 um) and the nulling resistor is about 11 kOhm (rppd 0.5/22), which keeps the zero near the load pole.

The shorter channels cost gain. The least open-loop gain over 0.78 to 2.22 V fell from 89.7 dB to 81.5 dB at tt, and is 81.8 dB at slow and 80.9 dB at fast, against 70 dB.

## Results

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| hold_error_high_mv | at most 0.5 | 0.078 | 0.086 | 0.275 |
| hold_error_low_mv | at most 0.5 | 0.093 | 0.001 | 0.194 |
| integrator2_pm_deg | at least 60 | 79.8 | 91.7 | 69.6 |
| integrator2_hold_ugf_mhz | | 8.14 | 9.42 | 6.85 |
| a0_int2_min_db | at least 70 | 81.5 | 81.8 | 80.9 |
| settle_int2_up_ns | at most 868 | 230 | 258 | 262 |
| settle_int2_down_ns | at most 868 | 225 | 257 | 286 |
| power_uw (both OTAs) | at most 250 at tt | 243.9 | 221.0 | 266.9 |

The runs were `signoff sim signoff/autoscip.toml ota_int` and `stability` at each corner, on the schematic. The power row is judged at tt only, and the supply current is the same 42 uA as before at every corner. At slow the low-side error is 1 uV (held 0.9510598 V, sampled 0.9510588 V), so signoff reports it as not measured, taking it for a figure in the wrong unit.

## What did not work

A scan of Cc and the nulling resistor on the stability testbench at fast, not kept, showed two traps:

- A longer resistor raises the hold unity-gain frequency, but it moves the zero well below the load pole and leaves a slow doublet. With the wider input pair, Cc 2.4 pF and about 31 kOhm, the hold loop reached 6.2 MHz with 99 degrees of margin, yet the hold error at fast was still 2.1 and 1.7 mV.
- With Cc 1.2 pF and about 16 kOhm, the margin of the integrating phase fell to 59.8 degrees at slow, where the resistor is largest and the light load flattens the loop gain above the zero. At about 11 kOhm that margin is 116 degrees.

## Drawn loop

The loop's layout is redrawn with these sizes (layout/loop.tcl). Each half of the input pair is W/L 30/1 in three fingers, each half of the load mirror 5/1, and the output device has twelve fingers of 5/1. DRC is clean and LVS matches (`signoff run signoff/loop.toml --only drc,lvs`).

## Start-up stop in the cut tone deck

On the schematic loop, with this OTA in the schematic loop and the buffer whose nulling resistors are rppd 1/100, the tone deck cut to 24 us (`make speed`, tt) stops with "timestep too small" at 1.551 us, naming ibias, just after the bias ramp and the reset release. The nodes that move by a volt in the last steps are the buffer's folding nodes (f1 and f2). Up to the stop, the accumulator node, f1, f2 and vout follow the run with the first OTA to the millivolt, and that run goes on to 24 us. With this OTA and the buffer's earlier rppd 1/30 resistors the deck runs to 24 us (2.54 s of CPU per simulated us, 646 time points per period). The stop therefore sits in the buffer's start-up, and this OTA only changes the time steps that lead to it.

With the extracted loop and the present buffer (class AB, rppd 1/100) the same cut deck runs to its end at tt: 3.24 s of CPU per simulated us and 674 time points per period (`signoff sim benches/speed/speed.toml tone_cut --corner tt`, with three other workers' runs on the machine).
