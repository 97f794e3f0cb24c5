# Accumulator node gain and phase spread at slow

## Failure

The accumulator bench at slow (reltol 1e-4, 60 steps of v2 from 0.9 to 2.1 V) gave a node gain of 1.023 in phases 0 and 1 and 1.033 in phase 2, against 1.000 by design. The spread between the phases is 0.95%, and the worst deviation from a straight line is 2.67 mV. That deviation is one sample (-2.4 mV near vout = 1.16 V). Elsewhere the residue bows by about 0.3 mV. The run printed 121 'time reversal in Icarus Shim VPI' errors, so the lone sample may be a co-simulation artefact and signoff voids the run.

## Cause

The package pads every phase for an estimated 1.5 units of buffer input and switch capacitance on the node. The schematic has less: about 0.8 units in phases 0 and 1 and 0.5 units in phase 2, whose bus carries no copy switches. A node gain of 1.023 is +0.20 dB at the output, the whole of the gain_1k92 allowance, and a 1% phase spread raises the images towards 50 dB.

The whole tone run at tt shows the same pattern in its phase gains (1.036, 1.036, 1.047), and its gain error of +0.34 dB alone sets its track error of -28 dB.

## Fix

The parasitic estimate of each phase now comes from this bench, C_par,l = 1.5 - 32 (1 - 1/g_l) units with g_l the measured node gain of phase l: 0.77, 0.77 and 0.47 units. The pads grow to 1.90, 1.90 and 2.35 units. The accumulator bench then gave node gains of 0.9976, 0.9977 and 0.9981 at tt and 0.9994, 0.9996 and 0.9992 at slow, a phase spread of 0.05% and 0.04%. Its worst straight-line deviation stayed at 2.9 mV (tt) and 2.6 mV (slow), again from single samples, and both runs printed more than 130 time reversals. The tone bench has not been rerun with the new pads.
