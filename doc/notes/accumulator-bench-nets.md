# Accumulator bench: analog and digital nets with one name

## Failure

At slow the accumulator bench printed a node gain of 2e-5 and a phase-gain spread of 67%. The node sat at 1.03 V through every reset, and the bridged reset control read 1.5 V, the bridge's undefined level, whenever it should have been high.

## Cause

The bench bridged the controller's digital nets (rs, s0, t0 and the rest) onto analog nets of the same names. ngspice then joined the digital net to the bridge's own analog output.

## Fix

The core-level analog nets of the bench carry a k_ prefix. A 20 us run at slow then gave 513.5, 513.4 and 516.0 mV in the three slots for v2 0.6 V below vcm, as the branch weights predict.
