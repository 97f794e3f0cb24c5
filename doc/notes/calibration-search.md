# Calibration search ends on wrong codes

## Failure

In the CI run of the whole interpolator with co-simulated controller (calibrate bench, five fixed-seed mismatch samples a corner), every run that finished reached done after 72.04 Fs clocks, but the trim code it left was wrong: after calibration -10.4 to +8.1 mV at tt (four samples) and -27.9 to +24.4 mV at fast (four samples), against 2 mV. In the same bench's first runs (the first cut, reltol 1e-3, the controller's outputs half a tick after each clock edge, different pads), four samples at tt ended within -1.34 to -0.13 mV.

## What was seen

A scratch run of sample 1 at tt with the node, comparator and controller signals saved (the calibrate deck of that CI run, cut at 182 us) shows the comparator itself deciding wrong. In the third search period, with the trim code at 40, vout - vcm was +13.7 mV from tick 17 to the end of the T0 slot, yet the comparator's output went low at the latch edge (tick 22 after sync), which reads as vout below vcm; the period before, at +24 mV, it had decided right. The controller took the decision that the comparator gave, so the fault lies before the controller.

## Attempts

Each from sample 1 at tt, the whole calibrate deck, one change against that CI run:

| Change | Offset before | Offset after | Code |
|---|---|---|---|
| none (the CI run) | -2.16 mV | +5.68 mV | 40 |
| abstol back to the default 1e-12 | -4.90 mV | +4.15 mV | 36 |
| reference current from t = 0, no 1 pF line | -4.52 mV | +36.86 mV | 56 |
| vddl ramping with vdd over 1 us | -2.47 mV | -33.93 mV | 11 |

None of these bench settings is the cause: each leaves a wrong code, and the code moves far with a change that should not touch the search. The offset before calibration also moves by a few millivolts with them. A comparator that decides against a 14 mV input points at its auto-zero or offset storage holding a value that depends on the recent history of vout, which these changes move.

## Fix

Not found yet. The next runs are the comparator bench with the input history of the search (a step of +24 mV, then +14 mV, across an auto-zero), and the calibrate run with the comparator's preamplifier outputs and storage nodes saved. The rows offset_calibrated and calibration_time stay pending.
