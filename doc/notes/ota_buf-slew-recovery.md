# ota_buf: overshoot after a rising slew

## Cause

The class A output stage sources 22 uA from MP7, so a rising output slews 5 pF at about 3 to 4 V/us. The first stage can sink more current from the Miller node o2 than the 1.2 pF Miller capacitor needs at that rate, so on a rising 0.5 V step o2 was pulled down to about 50 mV, well below the threshold of MN7. When the output reached its target, o2 had to climb back about 0.6 V before MN7 could take current again, and the output kept slewing meanwhile. It overshot by 100 to 190 mV and the 0.01% settling of the rising step took about 420 ns at tt and 500 ns at slow, against the 500 ns budget.

The ota_buf testbench showed it (rising step from 1.5 to 2.0 V, o2 and the output error printed against time): at tt, o2 fell to 0.05 V and the output peaked 190 mV above its final value 250 ns after the step.

## Fix

An NMOS follower clamp MNX (W/L 2/0.5, gate on the cascode bias vcn, source on o2, drain at vdd) catches o2 near 0.3 V, so the recovery is shorter. It carries under 3 nA in normal operation at every corner. Together with the choice of RZ in the phase-margin note, the 0.01% settling is now 342, 439 and 345 ns at tt, slow and fast.

The overshoot is still about 140 mV at tt. A 30 uA output stage removes more of it (343 ns at tt without the clamp) but costs 8 uA, so it was not taken.
