# autoscip

autoscip is the transmit reconstruction interpolator of an industrial field-transmitter chip on IHP SG13G2. It takes a DAC's samples at Fs = 384 kHz and delivers them at 3Fs = 1.152 MHz through a second-order Chebyshev lowpass (4.8 kHz edge, 0.01 dB ripple, notches at 201.6 kHz and 576 kHz). It nulls its own output offset at enable and drives 5 pF.

The circuit is the optimum-implementation switched-capacitor IIR interpolator of R. P. Martins and J. E. Franca ("Novel second-order switched-capacitor interpolator", Electronics Letters, 1992). A two-integrator loop runs at Fs and realises the denominator of H'(z), which holds only z^-3 and z^-6. Two polyphase networks sample the integrator outputs and share their charge, one output phase at a time, with a reset accumulator node that a unity-gain buffer copies to the output. No integrator settles at 3Fs.

```
           +----------------------- two-integrator loop at Fs ----------------------+
 vin --sel-+-> G --> [ damped integrator: ota_int, B, F ] --v1--> A --> [ lossless  |
 vcm --/   |            ^                                            integrator:   |
           |            +------------------- C <-------------------- ota_int2, D ]-+--v2
           +---------------------------------------------------------------------+
                 v1, v2 --> polyphase networks (x0..x4, y0..y4, even/odd copies)
                 --> phase buses 0, 1, 2 --> accumulator node (reset to vcm, 3.2 pF)
                 --> ota_buf follower with R_t --> vout (5 pF)
                                         ^
                                trim_dac (6 bit + half LSB)
 vout, vcm --> comparator --> level_down --> autoscip_ctrl (1.2 V) --> kit inverters
                                             --> 29 x level_up --> every switch and control
```

## Results

Every figure below is from a schematic (xschem leaf cells with junction areas and estimated wire loads, hand-written SPICE above them) simulated by `signoff sim signoff/autoscip.toml BENCH --corner CORNER`. The corners are those of the specification: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives, vddl 1.08 V) and fast (ff, 3.6 V, 125 C, bcs passives, vddl 1.32 V).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_tt, function (track error) | at most -30 dB | -27.9 dB (void, see below) | not measured | not measured | tone |
| gain_1k92 | within 0.2 dB | +0.34 dB (void) | not measured | not measured | tone |
| thd | at most -60 dBc | -54.1 dBc (void) | not measured | not measured | tone |
| attenuation_76k8 | at least 25 dB | not measured | not measured | not measured | stopband |
| offset_calibrated | within 2 mV | -1.34 to -0.13 mV (4 of 5 samples) | stopped | stopped | calibrate, 5 mismatch samples |
| offset_uncalibrated (printed) | none | -25.4 to -2.8 mV | stopped | stopped | calibrate |
| calibration_time | at most 128 Fs clocks | 72.0 | stopped | stopped | calibrate |
| power | at most 650 uW | no figure (analog part 451 uW, void) | | | tone |
| stability_integrator1 | at least 60 deg | 77.8 | 84.1 | 70.8 | stability |
| stability_integrator2 | at least 60 deg | 74.3 | 82.3 | 65.0 | stability |
| stability_buffer | at least 60 deg | 79.1 | 88.5 | 66.7 | stability |
| buffer_overlap_low | at most 1.1 V, slow | | 0.731 V | | overlap |
| buffer_overlap_high | at least 1.9 V, slow | | 2.194 V | | overlap |
| trim_span | at least 40 mV | 47.2 | 51.2 | 43.5 | trim |
| noise_stretch (.noise estimate) | at most 100 uVrms | 129 | 115 | 149 | noise |
| images, model_agreement | | no model yet | | | model |
| accumulator linearity (no row) | | 2.94 mV, node gain 0.998 | 2.55 mV, node gain 0.999 | not run | accumulator, corrected pads |

The calibrate runs at tt were five fixed-seed mismatch samples, simulated with reltol 1e-3 before the configuration went back to 1e-4 (see Speed). One of them (sample 2) printed "time reversal in Icarus Shim VPI" from ngspice's co-simulation and is void, although its record gives -0.13 mV after calibration.

The one whole tone run at tt used reltol 1e-3 and the first pads, which assumed 1.5 units of parasitic capacitance on the node in every phase. It ran its whole record in 100.6 CPU minutes, but ngspice printed 93 co-simulation time reversals, so signoff voids it. The tt figures of the tone rows above come from its record through the bench's post script. Its three output phases have gains of 1.036, 1.036 and 1.047 against H'(z), and with that gain error taken out the track error is -43 dB. The harmonics are led by HD3 (-56.7 dBc) and HD4 (-61.6 dBc), and their source is not found yet. The pads have since been set from the node gain that the accumulator bench measured, and the tone bench has not been rerun with them.

At slow and fast the calibrate runs stopped with 'timestep too small' or were voided by co-simulation time reversals (doc/notes/corner-convergence.md). The first accumulator run at slow showed a node gain 2.3% to 3.3% high, because the node parasitics are smaller than the package assumed. With the pads set from that run, the node gain is within 0.25% of 1 at tt and slow and the phases agree within 0.05% (doc/notes/accumulator-node-gain.md). The straight-line deviation of 2.6 to 2.9 mV comes from single samples in runs that printed more than 130 co-simulation time reversals. The rows that no run has met stand in signoff/pending with their reasons.

The power row needs the routed controller's power at 1.2 V and 13.824 MHz. In the tone bench the controller runs in co-simulation and draws nothing, so the bench prints `analog_power_uw` and gives `power_uw` only when the controller flow has written `build/controller/power_uw.txt`. That flow does not exist yet.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V | analog supply and ground |
| vddl | supply | 1.2 V | controller, kit inverters ahead of the level shifters |
| vin | input | analog | DAC output, 1.0 to 2.0 V, held for each Fs period |
| vcm | input | analog | signal ground, 1.5 V |
| ibias | input | analog | 10 uA reference current |
| vout | output | analog | interpolated output at 3Fs, into 5 pF |
| clk | input | 1.2 V | 13.824 MHz master clock, 36 ticks per Fs period |
| rst_n, en | input | 1.2 V | reset, and enable that starts the calibration |
| cal_skip, trim_preset[5:0] | input | 1.2 V | at enable, skip the search and hold the preset code |
| done | output | 1.2 V | calibration finished, output valid |
| sync | output | 1.2 V | high in ticks 0 to 12 of every Fs period |

All timing is counted in clk ticks from the rising edge of sync:

| Event | Ticks after sync |
|---|---|
| loop input sampled (vin must be stable from tick 0) | 12 |
| DAC may change | 16 to 30 |
| output slot 0, 1, 2 valid (sample just before) | 24, 36, 48 |
| vout returns to vcm (node reset) | 13 to 15, 25 to 27, 1 to 3 |

The benches take every input and output sample from the sync port alone, and their post scripts fail when the bench DAC moves outside its window.

## Design

- `python/autoscip/design.py` derives H(z) from its poles and zeros, H'(z) with a denominator in z^-3 and z^-6, and the capacitors by coefficient matching with equal node capacitance and equal v1 weight in every output phase. `python -m autoscip.design` prints the report: 156.1 units in all for DC gain 1 (147.0 for the cited gain 2/3, against the cited 88.57), a spread of 31.4, integrator peaks of 0.60 V (v2, full-scale sine) and 0.72 V (v1, full-scale step) about vcm, and +0.040 dB of gain error and 54 dB of image rejection after rounding to twentieths of a unit.
- `spice/capacitors.spice` is generated by `make capacitors`, and a test fails if it differs.
- `python/autoscip/measure.py` holds the coherent-FFT measurement of the 3Fs sequence, and `python/autoscip/bench.py` the post scripts of the benches.
- Leaf cells are in `xschem/`, the levels above in `spice/`, the controller in `rtl/autoscip_ctrl.sv`. The benches are in `benches/`, and `benches/cosim/` adapts the controller to ngspice's d_cosim.
- `doc/design_review.rst` is the review table, `doc/notes/` the design failures met so far.

## Commands

| Command | Does |
|---|---|
| `make` | builds the netlists, the co-simulation and the Python environment, then runs the tone bench at tt and prints its figures |
| `make test` | the whole of CI: the package tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make capacitors`, `make stimulus` | regenerate the capacitor parameters and the DAC staircases |

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`), with ngspice 45 built with d_cosim and Icarus Verilog's ivlng, Icarus Verilog, xschem and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Speed

CPU seconds for one run of each bench at tt, from `signoff sim` on this machine (8 cores, one ngspice thread a run):

| Bench | CPU |
|---|---|
| stability | 5 s |
| overlap, trim, noise | 4 s each |
| bias, tgate | 4 s, 2 s |
| comparator | 12 s |
| level_shift | 29 s |
| ota_buf | 41 s |
| ota_int | 56 s |
| calibrate | about 32 min with reltol 1e-3 (five samples in 33 min of wall time), about twice that with reltol 1e-4 |
| tone, stopband | about 3 hours with reltol 1e-4, estimated from 45 s per Fs period in a 12 us run (the whole tone run with reltol 1e-3 took 100.6 min) |
| accumulator | 8.4 min at slow (wall time, one run) |

The tone run is far over its 15-minute budget. With reltol 1e-3 the slow corner stopped with 'timestep too small', so the configuration went back to reltol 1e-4. The cuts made so far, and those still to make, are in `doc/notes/simulation-speed.md`. A whole `make test` therefore takes hours, not the 30 minutes aimed at.
