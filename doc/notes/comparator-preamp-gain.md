# Comparator: preamplifier gain of 10 in the first cut

## Cause

The first-cut preamplifier had a PMOS pair of W/L 8/1 at 3 uA per side and 300 kOhm rppd loads. The pair ran in moderate inversion (gm/Id about 11), so the gain at tt was about 10 instead of the 20 that the residual offset budget assumes. The latch offset referred to the input would then be twice the budget.

## Fix

The pair is now W/L 32/1 (ng 4) in weak inversion, with gm/Id about 20, and the loads are 430 kOhm (1.3 V drop at 3 uA). The gain at tt is 22 (5.5 mV across the preamplifier outputs for 0.25 mV in). The larger input pair adds about 0.1 pF on `inp`, which is small against the buffer's 5 pF load.

## Run that showed it

The comparator testbench (benches/comparator.sp) at tt showed 2.5 mV across `pre_p` and `pre_n` for 0.25 mV at the input, read just before the clock.
