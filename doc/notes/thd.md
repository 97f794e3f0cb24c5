# THD of the 1.92 kHz tone at -41.7 dBc

## Failure

In the CI run of the tone bench (cal_skip, preset code 32, 1 Vpp at 1.92 kHz, reltol 1e-3), THD over harmonics 2 to 10 was -41.7 dBc at tt and -40.4 dBc at fast, against -60 dBc. HD2 leads (-42.9 dBc at tt), then HD3 (-47.0) and HD4 (-48.4). The first whole tone run at tt, with other pads and solver settings, had given -54.1 dBc.

## What was seen

Against H'(z) on the same input samples, with the gain fitted out, the output of every phase sits about 21 mV below the ideal (the uncalibrated offset at code 32) and the rest of the error is a smooth bow of about 8 mV peak to peak across the input range, the same in all three phases (binned by ideal output level: -25 mV near -0.25 V, -18 mV near +0.05 V, -23 mV near +0.4 V). The output samples themselves are settled: within the slot they hold to 0.05 mV from tick 19 to the end of the transfer. So the bow is a static nonlinearity of the charge that reaches the node, or of the loop, not a settling or sampling error.

## Fix

Not found yet. The first whole tone run, at -54.1 dBc, had the controller's outputs half a tick after each clock edge; the calibrate runs (calibration-search.md) show that the present co-simulation timing changes the analog state, so the tone run with the first cut's timing is the first check. The budget's candidates are the node's junction capacitance against vout, the buffer's input pairs, and the integrators. The accumulator bench, which takes the loop out, gave a straight-line deviation of 2.6 to 2.9 mV from single samples at tt and slow, a third of the bow; the next step is that bench at tt with the present pads, then the loop alone with ideal-charge readout. The row thd stays pending.

## Second round

Three causes were found and two mended:

- The co-simulated controller's wandering output lag (tone-error-wander.md), mended with the 1 ps unit.
- The second integrator not settled when the Y copies sampled it (integrator2-hold-settling.md), mended for the copies by their longer sampling window; y2 alone still kicks v2 two ticks before it is sampled.
- The buffer still slewing when the node reset opens, which gives a step in the accumulator's transfer (accumulator-reset-release.md), still open.

With the first two, the tone run at tt (signoff sim, tone bench, schematic, single-square capacitors, s0 from tick 25) gave THD of -53.8 dBc with HD2 -80.9, HD3 -56.4, HD4 -61.4, HD6 -63.0 and HD9 -64.9 dBc. The loop tracks its equations within 0.4 mV rms in that run, so the harmonics come from the accumulator and its buffer.
