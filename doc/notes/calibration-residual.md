# Calibration residual between -1.5 and -0.5 LSB

## Failure

The half-LSB cell of the trim DAC raises vout by half an LSB (+0.75 mV at tt in the trim testbench). The controller had it on during the search and off after done, and the search keeps a trial bit while vout is still below vcm. The search therefore ended with vout plus half an LSB just below vcm, and switching the cell off dropped the output by half an LSB more. Swept in Icarus against an ideal comparator, the residual lay between -1.5 and -0.5 LSB: -2.15 to -0.75 mV at a 1.5 mV LSB and -2.48 to -0.83 mV at 1.65 mV, so 585 of the 603 runs of the sweep below missed half an LSB and offsets near the low end missed the 2 mV row.

## Cause

The cell shifted the output in the same direction in which the search settles, during the search, where it had to act against that direction or be added after it.

## Fix

- The half-LSB cell is off during the search and on from done onwards (`trimmed` in the controller). During the wait after enable it stays on with code 31, which is the untrimmed output, so the offset before calibration is read at zero shift as before. With cal_skip the cell stays off and the preset code alone sets the shift.
- `make search` runs the controller in Icarus against a comparator model (`benches/search.sv`): 201 offsets from -40 to +40 mV at LSBs of 1.35, 1.5 and 1.65 mV, the rppd range of the plan. The configuration runs it as the command bench `search` with the rows search_residual_low, search_residual_high and search_time.

| LSB | Residual, old sequence | Residual, new sequence |
|---|---|---|
| 1.35 mV | -2.03 to -0.68 mV | -0.65 to +0.65 mV |
| 1.50 mV | -2.15 to -0.75 mV | -0.70 to +0.70 mV |
| 1.65 mV | -2.48 to -0.83 mV | -0.80 to +0.80 mV |

Both columns are from `make search`, the old one with the controller of the first cut compiled in its place. The worst residual is 0.485 LSB either way, and done comes 72.03 Fs clocks after enable in every run.
