# ota_int: settling testbench lost its DC path

## Failure

The first settling testbench closed the DC loop of each integrator with a 1 TOhm resistor from the output to the summing node. At slow the output rested 20 mV below vcm and did not move with the circuit. With 1 GOhm instead, the output drifted by about 0.4 mV per microsecond after a 0.6 V step. That drift is far more than the 60 uV settling band, so the settling time read close to the end of the record.

## Cause

A 1 TOhm resistor is as large as the simulator's default gmin to ground, so the summing node's operating point was a divider and not the OTA's own. A smaller resistor carries a current proportional to the output step, and the feedback capacitor integrates it.

## Fix

The testbench now holds the DC operating point with a 1 GH inductor from the output to the summing node. It is a short at DC, and after a 0.6 V step its current grows by less than 1 fA in 2 us. The stability testbench keeps a 1 TOhm resistor on its feedback node, because there it only sets a DC level and carries no loop gain.
