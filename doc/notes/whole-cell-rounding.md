# Whole-cell rounding of the capacitor array

Every capacitor is now a whole number of identical cap_cmim cells, because the kit model's perimeter term (40 aF/um) makes unlike squares miss their area ratios by up to 1.4% and the common-centroid layout needs identical cells. The cell side is set so that area and perimeter terms together give the cell its nominal value (5.720 um for 50 fF).

## What failed

Rounding the exact design at its own scale (B = D = 1 pF, node 3.2 pF) to whole cells, with the X split kept in whole cells (x3 = x2 - x0, x4 = x2 - x1), moved the 1.92 kHz gain by far more than the 0.05 dB that rounding may take:

| Cell | Gain error at 1.92 kHz | Images below the tone |
|---|---|---|
| 100 fF | +0.48 dB | 42.8 dB |
| 50 fF | -0.45 dB | 41.7 dB |
| 25 fF | -0.09 dB | 51.5 dB |

The loop's poles are the sensitive part. A of 1.95 units becomes 2 cells of 100 fF or 4 of 50 fF, and C, F and G move by up to 6% in the same way, which shifts the Chebyshev peak near the band edge.

A first search over the scales of the damped integrator (B), the lossless integrator (D) and the node, ranked by the largest gain error over the passband alone, also failed in two ways:

- At 50 fF it chose a set with the images exactly at the 45 dB floor, because the node rounding that best held the gain left the three phases unequal.
- At 100 fF its best set (B 12, D 11) raised G/(B + F) by 6.5%, so the damped integrator's step peak grew from 0.72 V to about 0.77 V, beyond the swing that the integrator OTA is sized for.

## Fix

The package now searches B and D from 1.0 to 1.3 pF and the node from 3.2 to 3.6 pF at each cell size, and ranks each set by the largest distance over the passband (0.96 to 4.8 kHz) between its tone and image gains and those of the exact design, relative to the tone gain. A set is kept only if every pad is at least one cell, every node is at least 3.2 pF, the total is at most 17 pF, the images are at least 45 dB down and both integrator peaks stay within 3% of their targets. The largest cell whose best set holds the passband within 0.025 dB is drawn.

| Cell | Cells | Gain error at 1.92 kHz | Worst in the passband | Images |
|---|---|---|---|---|
| 100 fF | 169 | +0.001 dB | +0.101 dB | 49.8 dB |
| 50 fF (drawn) | 327 | +0.015 dB | +0.017 dB | 53.8 dB |
| 25 fF | 662 | +0.003 dB | +0.004 dB | 53.4 dB |

The drawn array is 327 cells of 50 fF (16.35 pF, 163.5 units of 100 fF), with a spread of 54 (x4 of one cell against y2 of 54) and nodes of 3.227, 3.227 and 3.247 pF. The v1 step peak is 0.702 V and the v2 sine peak 0.600 V. `python -m autoscip.design` prints these figures, and the design tests hold them to their bounds.

## Simulation cost

The tone deck cut to 12 us, run at tt with the old array (23 single squares) and the new one (327 cells) started together, took 27.9 s and 29.0 s of transient analysis time (`rusage trantime`), a ratio of 1.04, with 2900 and 2903 time points. `rusage cputime` prints an empty line in this ngspice build, so the transient time stands in for the CPU time.
