# Comparator: latch state loaded the StrongARM outputs

## Cause

The first cut connected the NAND-pair SR latch straight to the StrongARM outputs `on` and `op`. The gate load that each output saw depended on the stored state (one NAND input sat above a floating stack node, the other above a grounded one), and that imbalance gave a dynamic offset larger than the 5 mV that the preamplifier puts across the latch for a 0.25 mV input. The comparator kept its first decision, so `out` stayed high for both signs.

## Fix

Two equal inverters now buffer `on` and `op`, and they are in the same state at every precharge, so the StrongARM load no longer depends on the stored decision. The SR latch behind them is a NOR pair, and `pd` is the third input of the NOR on `out`, which holds `out` low in power-down.

## Run that showed it

The comparator testbench (benches/comparator.sp) at tt on the first cut, with the latch nodes printed at each clock, showed it. `on` fell in every period while the latch inputs differed by -2.3 mV, +2.2 mV and -2.3 mV.
