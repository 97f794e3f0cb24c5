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
| co-simulation as in the first cut: 1 ps Verilog unit, 1 ns output delay | -13.27 mV | -0.52 mV | 40 |
| 1 ps Verilog unit with the 40 ns output delay | -13.42 mV | -0.74 mV | 40 |
| the same, sample 3 | -24.42 mV | +0.20 mV | 48 |

The bench settings are not the cause: each leaves a wrong code. The co-simulation timing is: with the controller's outputs issued half a tick after each rising clock edge, as in the first cut, the same sample calibrates to -0.52 mV, and the offset before calibration is -13.3 mV rather than -2.2 mV. That run printed no time reversal in its 205.5 us. With the 10 ns Verilog unit and the 40 ns output delay (cosim-time-unit.md), the outputs come 1.05 ticks after the edge, and in the calibrate bench, where the comparator's output wakes the co-simulation between clock edges, the sync period varied by up to 0.22 tick. The lag of each output then depends on the call that delivered its edge, so controls that should move together can be a fraction of a tick apart, and the analog state differs even before the search begins.

## Fix

The co-simulation now runs with the 1 ps unit and the 40 ns output delay (cosim-time-unit.md), and the half-LSB cell is off during the search and on after it (calibration-residual.md). Earlier finding: with the 1 ps Verilog unit and the 40 ns output delay, every output has the exact lag of the falling edge plus 40 ns, and samples 1 and 3 at tt calibrated to -0.74 mV and +0.20 mV with no time reversal in their 205.5 us (scratch runs of the CI decks, 19 CPU minutes each). The whole tone run at tt with the new unit printed no reversal.

With both changes, samples 1 and 2 of the calibrate bench at tt (signoff sim, schematic, reltol 1e-3) calibrated from -11.0 and -19.8 mV to +0.94 and +0.82 mV (codes 39 and 45), with done 72.04 Fs clocks after enable and a sync spread of 0.0006 tick.
