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

Every figure below is from `signoff run` in `make test` on a clean clone of commit 6118f57, with reltol 1e-3, abstol 1e-11, xtrtol 7 and rshunt 1e12. The two-integrator loop is the drawn one, extracted for capacitance (`make layout`), in every bench that holds it; the other blocks are schematics (xschem leaf cells with junction areas and estimated wire loads, hand-written SPICE above them). The corners are those of the specification: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives, vddl 1.08 V) and fast (ff, 3.6 V, 125 C, bcs passives, vddl 1.32 V). The whole-interpolator benches run with the controller co-simulated in Icarus.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_tt, function (track error) | at most -30 dB | -47.9 dB | -46.3 dB | -48.2 dB | tone, extracted loop |
| gain_1k92 | within 0.2 dB | +0.013 dB | +0.028 dB | +0.009 dB | tone, extracted loop |
| thd | at most -60 dBc | -61.6 dBc | -61.5 dBc | -63.0 dBc | tone, extracted loop |
| attenuation_76k8 | at least 25 dB | 29.9 dB | 29.9 dB | 29.9 dB | stopband, extracted loop |
| offset_calibrated (mean of the three output slots with vin at vcm, at the temperature and supply of the calibration) | within 2 mV | -1.13 to +0.53 mV (5 of 5 samples) | -0.56 and -0.15 mV (2 of 5; samples 1, 3 and 5 stopped at enable, 2.1 us) | -0.87 to +0.53 mV (5 of 5) | calibrate, 5 mismatch samples |
| offset_uncalibrated (printed) | none | -17.7 to +14.6 mV | -3.7 and +3.2 mV | -17.4 to +14.6 mV | calibrate |
| calibration_time | at most 128 Fs clocks | 72.04 | 72.04 | 72.04 | calibrate, runs that finish |
| power | at most 650 uW | 536.9 uW (analog 483.8, routed controller 53.1) | | | tone, extracted loop, with the controller flow's power report |
| loop_step_response | at most -46 dB | -55.6 dB | -56.4 dB | -54.7 dB | loop_step, extracted loop alone (held open: its neighbours are not drawn) |
| stability_integrator1 | at least 60 deg | 76.9 | 83.2 | 70.0 | stability |
| stability_integrator2 | at least 60 deg | 81.8 | 94.8 | 71.0 | stability, real Y branches in hold |
| stability_buffer | at least 60 deg | 74.7 | 78.9 | 66.9 | stability |
| buffer_overlap_low | at most 1.1 V, slow | | 0.730 V | | overlap |
| buffer_overlap_high | at least 1.9 V, slow | | 2.194 V | | overlap |
| trim_span | at least 40 mV | 47.2 | 51.2 | 43.5 | trim |
| noise_stretch (.noise estimate) | at most 100 uVrms | 139 | 124 | 160 | noise |
| images | at least 40 dB | 53.6 to 54.3 dB | 52.9 to 53.5 dB | 54.6 to 55.3 dB | model, the real-number model with capacitor mismatch, 10 samples at each corner |
| model_agreement | within 0.1 dB | -0.020 dB | -0.019 dB | -0.037 dB | tone, the model's 1.92 kHz gain less the extracted transistors' |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | logic, the controller's bench around the model and its reset test in Icarus (no corner) |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 55.55 ns, 0.09 ns | | | flow, the stock OpenROAD flow at its slow and fast corners with a 5% derate (no corner) |

The transistor tone runs also give images 53.5, 52.4 and 54.8 dB below the tone at tt, slow and fast without mismatch, and a sync period that spreads by at most 0.0007 tick. Of the project's own rows on the blocks (table.md of the run), the second integrator meets its hold rows (0.05 and 0.07 mV at tt, at most 0.23 mV at fast) and the accumulator its linearity row (0.40, 0.37 and 0.36 mV), and every row is met but buffer_supply. The autoscip configuration ended SIGNOFF OPEN with its three planted faults caught (the buffer's Miller capacitor on the wrong node by the stability row, one padding capacitor open by the images row through the model, and a search from the LSB by the controller's bench); the loop configuration ended SIGNOFF OPEN with DRC, LVS, extraction and its planted fault passed. The model's longer records (THD against amplitude, the response from 100 Hz to 200 kHz, the offset yield over 1000 samples) are in doc/model-records.rst, from `make model-records`.

What is not met, and why (each has its note in `doc/notes/` and its row in `signoff/pending`):

- Calibrate samples 1, 3 and 5 at slow stop with "timestep too small" at enable (2.1 us), where Newton's solution turns NaN at an edge of the controller's outputs (slow-corner-nan.md). The start-up stops before enable are mended, because the node reset now stays closed until enable. Output edges from 100 ps to 5 ns only move the stops. Every run that finishes calibrates to within the row, all five at tt and at fast.
- The buffer draws 52.8 uA at tt against its 45.5 uA share of the power budget, because its fold's top sources now carry more than both input tails (ota_buf-class-ab.md).
- THD meets the row at every corner, but the whole tone run lies 4.7 to 7 dB above the sum of the blocks' shares, and the design target of -66 dBc is missed. Its HD2 comes from output phases 0 and 1 with the loop running, and its cause is not found (doc/thd-budget.rst).
- At the ss_hot crossing the second integrator misses its hold rows, with 0.875 and 0.763 mV (doc/crossings.rst).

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

- `python/autoscip/design.py` derives H(z) from its poles and zeros, H'(z) with a denominator in z^-3 and z^-6, and the capacitors by coefficient matching with equal node capacitance and equal v1 weight in every output phase. `python -m autoscip.design` prints the report: 156.1 units of 100 fF in all for DC gain 1 (147.0 for the cited gain 2/3, against the cited 88.57) before rounding, a spread of 31.4, and integrator peaks of 0.60 V (v2, full-scale sine) and 0.72 V (v1, full-scale step) about vcm.
- Every capacitor is a whole number of one cap_cmim cell. The package tries cells of 100, 50 and 25 fF, searches the scales of the loop and the node for the whole counts that come closest, and takes the 50 fF cell (5.720 um square): 327 cells, 16.35 pF, a spread of 54, +0.015 dB of gain error at 1.92 kHz and images 53.8 dB below the tone after rounding.

| Capacitor | B | D | F | G | A | C | x0 to x4 | y0 to y4 | pads 0 to 2 |
|---|---|---|---|---|---|---|---|---|---|
| Cells | 26 | 20 | 11 | 12 | 4 | 10 | 2, 4, 5, 3, 1 | 20, 38, 54, 34, 16 | 4, 4, 5 |

- The delayed copies of x3, x4, y3 and y4 reach their buses through node-size switches, and a 10.6 fF cap_cmim from bus 0 and from bus 1 to vcm stands in for the junction capacitance that larger switches would add, so the three output phases keep one gain with the pads above (doc/notes/accumulator-copy-junctions.md).
- `spice/capacitors.spice` is generated by `make capacitors` (one subcircuit of repeated cells for each coefficient), and a test fails if it differs.
- `python/autoscip/measure.py` holds the coherent-FFT measurement of the 3Fs sequence and the least-squares fit of the stopband bench, `python/autoscip/step.py` the reference recursion of the loop step bench, and `python/autoscip/bench.py` the post scripts of the benches.
- `rtl/autoscip_model.sv` is a real-number model of the interpolator that runs with the controller in Icarus: the two integrators with finite gain over their swing and input offset, every capacitor as its count of cap_cmim cells with a mismatch draw for each cell, the charge sharing of each output phase onto the node with its own capacitance, the buffer's gain and offset, the trim DAC's bits and half cell, and the comparator's offset. `python/autoscip/blocks.py` gives it its parameters at the corner and sample of the bench that runs it, from the short decks in `benches/blocks/`: the OTAs inside the extracted loop, the buffer with its trim DAC, the comparator after auto-zero, the node capacitance in each transfer state, and the loop capacitors as the extraction holds them (35 s of CPU at tt). `tests/cases/model_nominal.txt` holds ideal blocks around the drawn array for the controller's bench (`make nominal`).
- `benches/logic/` holds the controller's self-checking bench around the model and its reset test. `flow/` takes the controller through the kit's stock OpenROAD flow (`flow/run.sh`), reads the flow's reports (`flow/figures.py`) and makes the power report with the bench's activity (`flow/power.tcl`).
- Leaf cells are in `xschem/`, the levels above in `spice/`, the controller in `rtl/autoscip_ctrl.sv`. The benches are in `benches/`, and `benches/cosim/` adapts the controller to ngspice's d_cosim.
- `doc/design_review.rst` is the review table, `doc/notes/` the design failures met so far, `doc/thd-budget.rst` the THD budget by block, `doc/crossings.rst` the block benches at the crossings of the specification's ranges, and `doc/thd-mismatch.rst` the tone after calibration with mismatch.

## Commands

| Command | Does |
|---|---|
| `make` | builds the netlists, the co-simulation, the Python environment and the routed controller with its power report, then runs the tone bench at tt (the blocks and the model, then the transistors, about 41 minutes alone at tt) and prints its figures |
| `make test` | the whole of CI: the builds above, the controller's bench, the package tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make search` | the controller's offset search in Icarus against a comparator model, 603 runs (12 s); CI runs it as the bench `search` |
| `make speed` | the tone deck cut to 24 us at tt, printing CPU per simulated us and time points per Fs period (1 minute) |
| `make tolerance` | the tone bench at tt with the solver's tolerances tightened tenfold (about 75 minutes alone) |
| `make thd-mismatch` | the tone bench after the offset search, at slow with five mismatch samples (about an hour on five cores); results in `doc/thd-mismatch.rst` |
| `make crossings` | every block bench at the crossings of the specification's ranges, and the shifters at sf and fs (about 16 minutes); results in `doc/crossings.rst` |
| `make logic` | the controller's bench around the model and its reset test in Icarus (about 20 s); writes `build/logic/activity.vcd` |
| `make flow`, `make controller-power` | the controller through the stock OpenROAD flow at the slow and fast corners (about 3 minutes), then its power report at 1.2 V and 13.824 MHz with the bench's activity |
| `make model-records` | the blocks at each corner, nominal and over ten mismatch samples, then the model's THD against amplitude, frequency response and offset yield over 1000 samples (about 3 minutes of block runs on eight cores, then about 11 minutes of model runs); results in `doc/model-records.rst` |
| `make plots` | the datasheet's curves from `doc/records/` and a whole `make test` run, whose folder PLOT_RUN names (build/signoff/autoscip by default) |
| `make capacitors`, `make stimulus`, `make nominal` | regenerate the capacitor cells, the DAC staircases and the model's nominal parameters |

Each whole-interpolator run writes `progress: N us simulated` to its log every four Fs periods: build/signoff/autoscip/spec/BENCH/CORNER/run.log, and tone.log in the same folder for the tone bench, which runs its deck from a command.

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`), with ngspice 45 built with d_cosim and Icarus Verilog's ivlng, Icarus Verilog, xschem, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Speed

The whole of `make test` (`.ci/run` with an empty HOME) took 64 minutes of wall time on a clean clone of 6118f57 on 8 cores, 2849 s of it in the autoscip configuration's rows and 318 s in its planted faults, and 566 s in the loop configuration's rows. `.ci/run` on a clean clone of edb8d85 took 57 minutes (3445 s) on 8 cores, 2528 s of it in the autoscip configuration's rows, 284 s in its planted faults and 507 s in the loop configuration's rows. The tone runs (609 us, with the block simulations and the model first) took 40 to 44 minutes each, the stopband runs (218.5 us, fitted) about 14 minutes, and the calibrate samples (205.5 us) 12 to 14 minutes; each of the model bench's 30 samples took under a minute (its block simulations and the model), and the logic bench 9 s. `make speed` (tone deck cut to 24 us, tt) gave 3.24 s of CPU per simulated us and 674 time points per Fs period on the redrawn loop, with three other workers' runs on the machine. What was cut, what was tried and rejected, and the figures behind each are in `doc/notes/simulation-speed.md` and `doc/notes/whole-cell-rounding.md`.
