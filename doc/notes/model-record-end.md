# Model record lost its last output sample

## Failure

The first model records of the 1.92 kHz tone gave THD of -64.6 dBc with ideal OTAs, at every amplitude from 0.1 to 1 Vpp. The error against H'(z) was flat over the record except in the very last output sample, slot 2 of the last Fs period, which lay 7 mV off.

## Cause

The record testbench ended its run from inside the block that counts sync edges, with a delay of two periods before `$finish`. While that block waited it could not see the next sync, so the period count stopped, and the samples of the next period were written under the last period's number. Slot 2 of the last period, which is taken in the next period, was then overwritten by a later sample.

## Fix

The sync block only counts periods and moves the DAC. It raises an event at the last level, and a separate block ends the run two periods later. The last whole period now holds its own slot 2, and the nominal model gives -80 dBc at the tone bench's phase and settling. The record-reading tests already fed slot 2 from the next period, so the fault lay in the testbench, which no test ran whole. The model tests now compare every slot of a DC record with the loop's DC solution.
