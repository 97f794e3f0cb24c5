# Controller co-simulation: time reversals and the output delay

## Failure

With the controller compiled at `timescale 1ns / 1ps` and d_cosim's default output delay of 1 ns, the whole-interpolator runs printed "Error: time reversal (...) in Icarus Shim VPI!" and signoff voided them: 93 lines in the tone run at tt (reltol 1e-3), more than 130 in the accumulator run at slow, one in five calibrate samples at tt. A voided run gives no figure, so function_tt could not be met even where the record was good.

## Cause

The times of all 136 reversals of the tone run at tt and the accumulator run at slow, read from their logs, show that every one sat on a falling edge of the master clock, and each went back by 0 to 8 ns, less than the largest step of those runs (10 ns). Reading ngspice's d_cosim and its Icarus bridge gave the mechanism:

- d_cosim hands Icarus an input only when ngspice next calls the instance, and the next call after a rising clock edge is the falling edge, half a tick (36 ns) later. Icarus then acts on the rising edge and advances to the falling edge.
- With a 1 ns output delay, the outputs are 35 ns late, so d_cosim cuts the analog step back to make them appear near the rising edge. The step that ngspice retries lies behind the time that Icarus has reached, and the bridge reports a reversal whenever the gap exceeds one Verilog precision unit (1 ps).

The controller acts on rising edges only and has no delays, so the reversals changed nothing in the logic; the error line was the only harm.

A first fix, a 10 ns Verilog unit alone, silenced the reversals but stopped the calibrate run at slow at 8.43 us with "timestep too small": the same cut, when it cannot reach back to the rising edge, sets the next step a tiny fraction of the gap after the last accepted point.

## Fix

- The controller model in the benches has `delay=40n`, more than the half tick between a rising edge and the call that delivers it. Each output is then issued 40 ns after that falling edge, directly, and d_cosim never cuts a step. In a 12 us tone run at tt, all outputs kept one lag of 1.05 ticks after the rising edge: sync rose at ticks 65.053, 101.053 and 137.053. Longer runs showed that the lag is not always fixed (below).
- The co-simulation wrapper sets `timescale 10ns / 10ns`, which the controller inherits (the RTL carries no timescale), and the benches that co-simulate the controller cap the step at 10 ns (`tran 10n T 0 10n`). A step that ngspice still rejects at a falling edge sends Icarus back by at most 10 ns, inside the bridge's tolerance of one unit.
- The first sync edge now comes at 29.05 ticks instead of 28.5; the stimulus generator times the DAC from that figure.

Runs: 12 us of the tone deck at tt, slow and fast with the new settings printed no reversal and ran to the end; the whole runs are in the README's speed table.

## Cost found later

The fix holds the reversals off, but the lag of each output is not fixed when something other than the clock wakes the co-simulation: in the calibrate bench the sync period varied by up to 0.22 tick, and the calibration search ended on wrong codes where the first cut's timing calibrated the same sample to -0.52 mV (calibration-search.md). The tone bench's sync period varied by up to 0.12 tick. The sampling in the post scripts accepted a spread of 0.3 tick, but the circuit's own behaviour changed with the lag, so this fix was not the last one. In the tone run at tt, sync rose 0 to 5.6 ns after its nominal lag in the first periods and 0 to 10.7 ns over the whole run, and the slot-1 sample of one period landed 20 ns after the next edge, inside its charge-injection glitch (7.5 mV off).

## Second fix

- The co-simulation wrapper sets `timescale 1ps / 1ps`, and d_cosim keeps its 40 ns output delay. Every output then comes exactly at the falling clock edge plus 40 ns. The largest step stays at 10 ns for the accuracy of the samples, and no time reversal was printed in the runs below.
- Every input and output sample is taken half a tick before its switch opens (11.5 ticks after sync for the input, 23.5, 35.5 and 47.5 for the three output slots), inside the settled part of the slot, instead of 0.05 tick before its edge.
- Each whole-interpolator bench prints `sync_spread_ticks`, the greatest less the least sync period of its record, and its post script gives no figure when the spread exceeds 0.01 tick.

The whole tone run at tt (signoff sim, tone bench, schematic, reltol 1e-3) gave a sync spread of 0.0006 tick over 234 periods, a track error of -40.0 dB (was -31.8 dB), a gain error of +0.073 dB (was +0.196 dB) and THD of -53.8 dBc (was -41.7 dBc). These figures also carry the new sampling window of the delayed polyphase copies (integrator2-hold-settling.md).
