# ota_int: settling testbench lost its DC path

## Failure

The first settling testbench closed the DC loop of each integrator with a 1 TOhm resistor from the output to the summing node. At slow the output rested 20 mV below vcm and did not move with the circuit. With 1 GOhm instead, the output drifted by about 0.4 mV per microsecond after a 0.6 V step. That drift is far more than the 60 uV settling band, so the settling time read close to the end of the record.

## Cause

A 1 TOhm resistor is as large as the simulator's default gmin to ground, so the summing node's operating point was a divider and not the OTA's own. A smaller resistor carries a current proportional to the output step, and the feedback capacitor integrates it.

## Fix

The testbench now holds the DC operating point with a 1 GH inductor from the output to the summing node. It is a short at DC, and after a 0.6 V step its current grows by less than 1 fA in 2 us. The stability testbench keeps a 1 TOhm resistor on its feedback node, because there it only sets a DC level and carries no loop gain.

## Second failure: the inductor and rshunt

With the configuration's rshunt of 1 TOhm from every node, the testbench's transient stopped at its first step (10 ps, "timestep too small", node vcm named) at tt, slow and fast. The same deck without rshunt ran through, as it had before the option was set for the whole-interpolator runs.

The inductors are gone. Each integrator now starts with its own reset switch (tgate_wide, as the loop has across B and D) closed across the feedback capacitor, and the switch opens 200 ns before the step, as at enable. With no DC path the summing node's junction leakage makes the output drift, by about 90 uV/us at fast, so the settled value is the straight line through the output at 2.9 and 3.39 us, and the settling time is the last crossing of 60 uV from that line before 3.39 us. The figures at tt (ota_int testbench) are 333 and 289 ns for the first integrator's steps and 616 and 612 ns for the second's, against 332, 289, 614 and 611 ns with the inductors and no rshunt.
