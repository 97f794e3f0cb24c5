# ota_buf: class AB output and a fold that keeps its current

## Design

The buffer keeps its complementary input pairs (5 uA tails, unchanged sizes) and its folded cascode, and gets a class AB output stage:

- The top sources MP3 and MP4 carry 12 uA, more than both tails together. When the output lies above the input, MN6 still carries 12 - 5 - 5 = 2 uA, so f2 stays on its cascode and never climbs to the tail node. The fold clamps of the earlier note are not needed.
- The output branch between the cascodes MP6 and MN6 holds a floating class AB control (MABP with its gate on vabp, MABN with its gate on vabn). Its ends op and on drive the gates of MP7 and MN7. The mirror branch carries a matched floating source (MFP, MFN), so both fold branches see the same drop.
- vabp and vabn come from two diode stacks at 1 uA each (MPA1 and MPA2, MNA1 and MNA2), which replicate MP7 and MABP, and MN7 and MABN. The translinear loops set about 16 uA in MP7 and MN7 at tt.
- Each output device has its own Miller capacitor (cmim 20x20, 0.6 pF) with a nulling resistor (rppd 1/100, about 26 kOhm). The clamp MNX on the Miller node is gone, because the class AB loop keeps MN7 conducting while the output rises.
- MP7 is sized for a source-gate voltage near 0.9 V (16/1) and the cascode bias diode MPC is shortened to 0.5/2, so the top sources run at about 0.3 V and MP6 stays saturated at fast (0.39 V). With MP7 at 48/0.5, op sat 40 mV below g2 at fast.

Both output devices are now driven, so a rising output is no longer limited to the 22 uA of the old current source. The slew rate is set by the 10 uA of the input stage into the 1.2 pF of Miller capacitance at every step direction.

## Reset of the node

The accumulator resets its node to vcm for two ticks (145 ns) from a level of up to 0.6 V either side. The buffer testbench now copies this with two tgate_node switches, a 3.2 pF node, the trim DAC at mid code and 5 pF plus 20 fF on the output, and prints the output error at the end of each reset against the reset that starts from vcm (`reset_error_mv`), and how far the floating node moves in the tick after the reset opens (`release_mv`).

The node charge that the input pair hands back after the reset is about 0.0125 times the output error at the moment the reset opens (0.20 mV of node movement for a 15.8 mV error at tt, in the first cut with 7.6 kOhm nulling resistors). With 0.1 mV of node movement as the buffer's part of the 0.5 mV linearity share, `reset_error_mv` must stay at most 8 mV at every corner, and the input pair must be out of its slew by then.

| Figure (ota_buf testbench) | tt | slow | fast |
|---|---|---|---|
| reset_error_mv | 1.58 | 4.69 | 4.31 |
| release_mv | 0.019 | 0.059 | 0.055 |
| f2_max_reset_v | 0.26 V | 0.21 V | |

## Results

Every figure below is from `signoff sim signoff/autoscip.toml BENCH --corner C` on the work tree, and the whole-interpolator figures from copies of the same tree with the old and the new buffer.

| Figure | Limit | Old buffer | New, tt | New, slow | New, fast |
|---|---|---|---|---|---|
| f2_max_v (ota_buf) | at most 1.2 V | 2.77 V tt, 2.93 V slow | 0.308 V | 0.268 V | 0.358 V |
| settle_ns (ota_buf) | at most 500 ns | 342 tt, 439 slow | 204 | 220 | 230 |
| settle_one_pair_ns (ota_buf) | at most 500 ns | 359 tt, 413 slow | 201 | 244 | 214 |
| supply_ua (ota_buf) | 45.5 uA at tt | 44.4 | 52.8 | 49.3 | 55.9 |
| buffer_pm_deg (stability) | at least 60 deg | 79.1 tt | 74.7 | 78.9 | 66.9 |
| buffer_ugf_mhz (stability) | | 8.1 tt | 9.5 | 10.9 | 7.8 |
| half_span_mv (trim) | at least 40 mV | 47.2 tt | 47.2 | 51.2 | 43.5 |
| low_v, high_v (overlap) | at most 1.1 V, at least 1.9 V | 0.731, 2.194 V | | 0.730, 2.194 V | |
| linearity_error_mv (accumulator) | at most 0.5 mV | 2.68 tt, stopped at 42.1 us at slow | 0.617 | 0.544 | |
| cpu_s_per_us (speed, tone_cut) | | 2.50 tt | 2.49 | 2.48 | |
| ota_buf_uvrms (noise) | | 57.8 tt | 77.9 | | |

The cut tone deck runs to its 24 us end at tt and at slow with the new buffer (663 time points per Fs period at slow, 651 at tt, against 654 with the old buffer at tt).

The accumulator's transfer no longer has a step. Its residue is a smooth bow, greatest at the top of the sweep (v2 = 2.12 V), and phase 2 stays within 0.15 mV at tt and 0.14 mV at slow. Phases 0 and 1 reach 0.62 mV at tt and 0.54 mV at slow with the same node range (about 0.52 V either side of vcm), so the rest of the bow comes with the delayed copies (y3, y4), not with the node or the buffer.

## Costs and open points

- The buffer draws 52.8 uA at tt (174 uW), 7.3 uA over the row buffer_supply. The extra 12 uA of the top sources and the 2 uA of the class AB stacks buy the fold that keeps its current, and about 5 uA of output quiescent current come back.
- The buffer's noise share rose from 57.8 to 77.9 uVrms (noise testbench, tt), and the total from 129 to 139 uVrms, most likely because the top sources and the bottom mirror now carry twice the current at the same input gm. Longer top sources would cut that but need more headroom than the 0.3 V they now have.
- At slow the reset that starts from vcm at the beginning of the run already reads 2.0 mV, against 0 for the same reset at the end. The bench's start-up has probably not settled by 2 us at -40 C.

## Tried and not kept

| Variant | Result (testbench, corner) |
|---|---|
| MP7 48/0.5, cascode bias diode 0.5/4 | MP6 with 40 mV across it at fast (operating point), MP5 likewise |
| nulling resistors rppd 1/30 | phase margin 51, 53, 48 deg at tt, slow, fast (stability); reset error 15.8 mV tt, 27.8 mV slow |
| nulling resistors rppd 1/50 | 59, 62, 54 deg; reset error 9.2 mV tt, 14.9 mV slow |
| nulling resistors rppd 1/75 | 68, 72, 61 deg; reset error 4.5 mV tt, 5.2 mV slow |
| nulling resistors rppd 1/130 | 79, 78, 73 deg; reset error 7.7 mV at slow, from a slow tail after the crossover |
| 12 uA quiescent output (replicas 1.5/1 and 3/0.5), rppd 1/100 | 48.2 uA at tt, but 59.0 deg at fast |
