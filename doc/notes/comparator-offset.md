# Comparator: residual offset above 0.5 mV at 3 sigma

## Cause

With a StrongARM input pair of W/L 8/1, cross-coupled devices of 2/0.45 (NMOS) and 2/0.4 (PMOS) and 200 fF storage capacitors, ten mismatch samples at tt gave an input-referred sigma of 0.21 mV, or 0.64 to 0.68 mV at 3 sigma. The preamplifier offset is stored, so what remains is the latch offset divided by the preamplifier gain of about 22, and the small cross-coupled devices added to it.

## Fix

The input pair is now W/L 16/1 (ng 4), the cross-coupled devices are 4/0.6, the clocked tail is 6/0.45, and the storage capacitors are 290 fF so that the larger latch gates attenuate the signal less. The same ten samples give a sigma of 0.15 mV and 0.46 mV at 3 sigma.

## Run that showed it

An offset testbench at tt with ten fixed-seed mismatch samples showed it. The testbench steps the input by 0.08 mV per Fs period, so each offset is known to within 0.04 mV, and ten samples give only a rough sigma.
