# trim_dac: shared cascode starved the sinks at high codes

## Cause

The first shared cascode MCO was W/L 4/1 with its gate at 0.82 V (diode MNK 0.5/6 at 0.2 uA). At code 63 it carries 3.2 uA, and its source node yo fell to 0.09 V, so the larger sinks left saturation and the MSB delivered 1.49 instead of 1.6 uA. The upper half of the range was compressed. The span was -45.0 mV and +40.7 mV about mid code at tt, which left only 0.7 mV of margin on the 40 mV row, and the end-to-end LSB was 1.36 mV.

The trim testbench at tt showed it (`half_span_mv = 40.7`, `shift_lo_1v5_mv = -45.0`, `lsb_mv = 1.36`), and an operating point at code 63 gave yo = 0.09 V.

## Fix

MCO and MCD were widened to 16/1, which keeps them in weak inversion at full current, and MNK was lengthened to 0.5/20, which lifts vcn to 1.05 V at tt. yo now sits at 0.33 V at code 63. The span became symmetric, and after R_t was trimmed to rppd 0.5/58.3 the LSB is 1.50 mV at tt (1.63 and 1.38 mV at slow and fast) with a half span of 47.2, 51.2 and 43.5 mV.
