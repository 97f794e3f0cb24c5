# ota_buf: phase margin of the first cut

## Cause

The first cut of the buffer had a 5 kOhm nulling resistor (RZ, rppd 1/19) in series with the 1.2 pF Miller capacitor. That pushes the Miller zero only just into the left half plane, at about 57 MHz, so it did nothing for the second pole, which sits near 11 MHz (gm of MN7 about 0.37 mS into 5 pF). With both input pairs conducting the loop crossed over at 8.1 MHz with 49 degrees of margin at tt, below the 60 degrees that the stability row requires.

The buffer part of the stability testbench at tt showed it: `buffer_pm_deg = 48.9`, `buffer_ugf_mhz = 8.1`.

## Fix

RZ was lengthened to rppd 1/55 (about 14 kOhm), which places the zero close to the second pole. The margin is now 79, 88 and 67 degrees at tt, slow and fast.

A longer resistor (rppd 1/65, about 17 kOhm) gave more margin at fast (72 degrees) but lifted the crossover to 14 MHz at slow and lengthened the 0.01% settling there from about 400 to 460 ns, because the zero then sits well below the crossover and leaves a slow pole-zero doublet. 1/55 stays, as the balance between the fast-corner margin and the slow-corner settling.
