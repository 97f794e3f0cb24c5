# Accumulator step at a node level of 1.27 V

## Failure

The accumulator testbench holds v2 on the second integrator at 61 levels of 20 mV over 0.9 to 2.1 V, two Fs periods each, and drives the polyphase networks, the node and the buffer (trim DAC at code 32, 5 pF) with bench clocks that follow the controller, s2e and s2o over ticks 1 to 15. Its greatest straight-line residue, with v2 read just before the sampling switches open, was 2.69 mV at tt with the unit-capacitor arrays, and 1.56 mV at tt and 1.53 mV at slow with the single-square capacitors that came before them. Below v2 = 1.77 V the residue of every phase stays within about 0.6 mV. Between v2 = 1.77 and 1.81 V at tt (1.78 and 1.82 V at slow) all three phases drop by 1.5 to 2.5 mV against the fit, and the slope above is steeper. The node is then near 1.27 V. Phase 2, whose bus carries no delayed copy, drops as much as phases 0 and 1.

## What was seen

Plates, buses, node, vcm and the buffer's inner nodes were saved over the whole sweep at tt.

- The bus charge is sampled correctly. bus2 leaves its reset at 1.508 V and holds it to 0.1 mV until T2 in every period, and vcm moves by less than 0.05 mV at the sampling edge.
- The delayed copies' plates jump together by 85 to 110 mV (y copies) when s2e or s2o opens, because the channel charge of both switches lands on a pair whose only capacitance to ground is the switch junctions. The charge across the capacitor is unchanged, so the transfer is not affected.
- The node is not at vcm when the transfer starts. It is reset to within 1 mV of vcm, but once the reset opens it follows vout for the tick before T closes. At the end of that tick it sat 2 mV below vcm at v2 = 1.746 V, 22 mV below at 1.767 V and 123 mV below at 1.787 V.
- Each rising reset step (vout from 1.26 to 1.5 V) makes vout overshoot by about 100 mV, and vout is still 50 mV above vcm when the reset opens two ticks later. During the overshoot the PMOS input pair's drain f2 rises from 0.22 V to a peak of 0.59 V at v2 = 1.746 V, 0.74 V at 1.767 V and 1.41 V at 1.787 V, and was still at 1.15 V when the reset opened.

## Cause

The reset of the node is a rising step of up to 0.6 V for the buffer, which slews it with the 22 uA of MP7 and then recovers from the clamp on o2 (see the note "ota_buf: overshoot after a rising slew"). The reset lasts two ticks (145 ns), much shorter than the buffer's settling of 340 to 440 ns. When the reset step exceeds about 0.23 V at tt, the overshoot pulls the drain f2 of MP1 up by more than a volt. The charge that the input pair holds on the node at the moment the reset opens then belongs to this state, and it goes to the bus as f2 and vout return. This is the swing of f2 that the note "ota_buf: folding node f2 rails during a falling slew" traces to the fold, here at the end of a rising step. The switch cells and the polyphase networks are not the cause.

Scratch runs of the same deck at tt, with the single-square capacitors, confirm it:

- A reset that lasts until 7 ns before T closes (2.9 ticks, no floating tick) removes the step at 1.79 V, but the same step then appears near v2 = 1.95 V (a 0.4 V reset step).
- 1.5 units moved from every pad to one capacitor on the node, which leaves the node gain unchanged, leave the step as it was. The error is a charge, not a voltage on the floating node.
- MP7 twice as wide (44 uA), with nothing else changed, stopped the deck at 32.6 us with 'timestep too small'.

## Fix

A tgate_wide from vout to vcm, on rs, resets the output together with the node, so the buffer never slews at a reset and starts every transfer from its small-signal state. With it the step is gone at both corners. The figures below read v2 just before tick 15, where every sampling switch opens:

| Capacitors | Corner | Output reset | Linearity error | Phase gain spread | Node gain |
|---|---|---|---|---|---|
| unit arrays | tt | no | 2.69 mV | 0.07% | 1.0007 |
| unit arrays | tt | yes | 0.58 mV | 0.11% | 1.0001 |
| single squares | tt | no | 1.56 mV | 0.10% | 0.9981 |
| single squares | tt | yes | 0.56 mV | 0.13% | 0.9978 |
| single squares | slow | no | 1.53 mV | 0.02% | 0.9999 |
| single squares | slow | yes | 0.52 mV | 0.05% | 0.9999 |

With the unit arrays the deck stops at slow with 'timestep too small' at 16.0 us without the output reset and at 17.3 us with it, during the walk of v2 to its first level, with node ibias named.

Read at tick 12 instead, v2 has not yet taken the charge that s2 draws from it, and phase 2 then shows 0.3 to 0.8 mV more in the second period of each level than in the first (0.91 mV at tt with the output reset, either capacitor set).

The reset charges 5 pF by up to 0.6 V from vcm three times a period, so vcm must settle within the reset, and the rs driver carries the larger gate. The change is not in the accumulator yet, and the whole-interpolator benches have not been run with it.
