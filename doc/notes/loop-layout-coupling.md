# Loop layout: stray coupling from plates to switched nets

## Failure

The first drawn loop passed DRC and LVS, but its extracted netlist gave a step error of -16.6 dB at tt against the specification's -46 dB (`signoff sim signoff/loop.toml loop_step --corner tt`, v1 part -17.0 dB, v2 part -16.3 dB). v1 swung 1.588 V where the schematic swings 1.404 V. The same bench on the schematic, less its wire estimates, gave -73.6 dB (`--schematic`).

The extracted netlist held large capacitances between nets that no coefficient should join:

| Pair | Extracted |
|---|---|
| a_p to c_q | 36.4 fF |
| a_p to a_q | 31.9 fF |
| f_q to vg1 | 24.7 fF |
| c_q to vg1 | 16.1 fF |
| a_q to vg1 | 10.6 fF |

A stray capacitance from a summing node (vg1, vg2) or a top plate (f_p, g_p, c_p, a_p) to a net that is switched or driven (v1, v2, the bottom plates) takes charge like a coefficient of its own. The A coefficient is only 200 fF, so 32 fF across it is a 16% error.

## Cause

Every track ran to a metal5 spine on the left of the block, and the spines stood side by side at a 0.6 um pitch over about 250 um, as did the metal4 tracks in each channel over up to 100 um. Neighbouring spines and tracks of unrelated nets made the large pairs above.

## Fix

Three changes were made, each checked by extraction:

- A vss track lies on either side of every track, and a vss spine between every two spines. vss is the leftmost spine, so every vss track crosses every shield spine and is tied to it. The worst pair between a plate net and a switched net fell to 1.9 fF, and the same bench gave -52.7 dB (v1 part -53.4 dB, v2 part -52.1 dB).
- A unit's bottom plate leaves into the channel above its row and its top plate into the channel below, and the switches of the top plates and of the bottom plates sit in separate rows. No stub of one side then crosses a track of the other. In the array alone, v1 to vg2 was 1.78 fF, 1.53 fF with a vss line of metal5 in each gap between columns, and 0.76 fF with the plates split as well.
- The reset switches alternate vg1 and v1 (vg2 and v2) from strip to strip, and their strips and stubs added 6.5 fF across B (and D). Drawing the strips in metal1 alone and taking each at its lower end cut this to 3.8 fF in a test cell of the switch.

With all three changes the same bench gave -55.8 dB at tt (v1 part -56.6 dB, v2 part -55.1 dB, v1 swing 1.403 V against 1.404 V on the schematic), -56.6 dB at slow and -54.9 dB at fast. The remaining strays in the loop are 0.9 fF or less between a plate net and a switched net. Across its own coefficient, each unit carries about 0.55 fF of fringe, which scales with the unit count and so keeps the ratios. B and D carry 3.9 and 4.9 fF more than that, from the reset switches and the OTAs (0.3% and 0.5%).
