# Loop step error from the s0 kick inside phi2

## Failure

The loop_step testbench (the loop alone on the schematic, with the bias mirror, level shifters on every control and the polyphase branches that sample v1 and v2 as its load) gave a step error of -39.6 dB at tt against the specification's -46 dB. The v2 part alone was -37.9 dB and the v1 part -42.4 dB (`signoff sim signoff/loop.toml loop_step --corner tt`).

After the rising step v2 settled 17.8 mV beyond the difference equations of the drawn counts (1.5% of its 1.2 V move), and v1 settled 10.7 mV away from zero, where the lossless integrator needs it to be.

## Cause

s0 connects x0 and y0 (20 cells, 1 pF) to v1 and v2 from tick 25, while phi2 runs to tick 28 and phi2e to tick 27. The y0 kick pulls v2 by 61 mV at tick 25.5, and the second integrator is still ringing back when phi2e opens, so A leaves a charge that depends on the v2 level. v1 then takes a DC offset that balances this charge, and v2 at the end of phi2 (tick 27.5) is also sampled before it has recovered (-17.8 mV there, -12 mV by tick 30).

Two variants of the same testbench at tt isolate the cause:

| Variant | loop_step error | v1 part | v2 part |
|---|---|---|---|
| s0 from tick 25, as the controller drives it | -39.6 dB | -42.4 dB | -37.9 dB |
| s0 from tick 28, after phi2 | -76.8 dB | -75.4 dB | -78.9 dB |
| no polyphase load | -72.5 dB | -71.1 dB | -74.8 dB |

The loop with its whole-cell counts therefore follows its difference equations to better than -72 dB, and the whole error comes from the overlap of s0 with phi2.

## Fix

s0 now starts at tick 28, one tick after phi2e has opened, which keeps the edges on the ticks that already carry them (phi2 and T1 move there too). The bus 0 reset and the direct branches still have 23 ticks before tick 15. The loop_step testbench now loads the loop with the polyphase networks themselves and their pads, driven by the controller's phases, and gave -75.7 dB at tt on the schematic (signoff run of the loop's configuration). The whole tone run at tt with the whole-unit capacitors and the new s0 gave a gain error of +0.053 dB, against +0.073 dB before both changes.
