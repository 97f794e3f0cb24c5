Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below was shown with a failing case worked by hand. The table gives the fix
that the design carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A passive charge-sharing node cannot reach DC gain 1 while the integrators stay inside
       full scale.
     - Phase 2 needs abs(X2) + abs(Y2) = 1.09 of the node, so the gain is at most -0.75 dB.
     - serious
     - The package solves with the sum of branch capacitors, parasitic and pad equal to one
       C_node (32 units) in every phase, and lets the integrators swing about 1.2 Vpp.
     - ``tests/test_design.py`` (DC gain, equal node); tone bench ``gain_error_db``;
       ``ota_int`` bench ``a0_min_db`` over 0.78 to 2.22 V.
   * - 2
     - The tone record started while calibration still held the input at vcm.
     - done at 187.5 us inside a record from 140 us gives -8.3 dB track error.
     - serious
     - cal_skip with trim_preset; the tone and stopband benches run with it.
     - tone and stopband benches (``cal_skip=1``, preset code 32).
   * - 3
     - A trim current in the load of the complementary first stage shifts the output by I/Gm,
       which moves with the signal.
     - A 10 mV null gives HD2 of -40 to -46 dBc at slow.
     - serious
     - The trim current enters the inverting input across R_t (rppd) from the output.
     - trim bench: shift at 1.0, 1.5 and 2.0 V at both end codes, ``shift_spread_mv``.
   * - 4
     - Offset after calibration exceeds 2 mV at fast; the span is asymmetric.
     - A full-LSB residue with an LSB set by 1/Gm reaches 2.7 mV.
     - serious
     - LSB = I times R_t, a half-LSB cell during the search, 31.5 LSB each side.
     - calibrate bench (``offset_after_mv``, five samples); trim bench ``half_span_mv``.
   * - 5
     - Transmission-gate capacitance on the accumulator node moves with the signal.
     - Four minimum gates on a 1.6 pF node give about -60 dBc.
     - serious
     - C_node at least 3.2 pF in every phase, node switches sized as ``tgate_node``.
     - accumulator bench ``linearity_error_mv``; tone bench ``thd_dbc``.
   * - 6
     - The long transients do not fit the CPU budget.
     - 800 time points per Fs period give 45 minutes a tone run.
     - serious
     - The master clock stays digital, outside the analog solver. The phases share 12 edge
       ticks of 36; settling cut to 30 Fs periods; the co-simulation's output delay set so that
       no analog step is cut back; the stopband row fitted over 218.5 us (finding 16). A tone
       run takes 40 to 44 minutes at every corner, and the whole of CI 64 minutes on 8 cores.
     - the runs of CI, timed in the README (section Speed); ``make speed``.
   * - 7
     - The lossless integrator's OTA was budgeted into 3 pF but holds up to 8.4 pF.
     - Phase margin falls to about 44 degrees.
     - serious
     - A sized variant, ``ota_int2``, with its own stability load.
     - stability bench ``integrator2_pm_deg`` with 8.4 pF in hold.
   * - 8
     - THD over a 600-sample record counts the images as harmonics 199 and 201.
     - The ideal H'(z) alone reads -50.7 dBc.
     - moderate
     - THD counts harmonics 2 to 10 only.
     - ``tests/test_measure.py``: a planted image pair leaves THD unchanged.
   * - 9
     - A full-scale signal leaves the buffer's overlap at slow.
     - A 6 mV pair offset difference gives HD3 of -54 to -58 dBc.
     - serious
     - Both pairs conduct from 0.95 to 2.05 V by design; settling checked with one pair on.
     - overlap bench; ``ota_buf`` bench ``settle_one_pair_ns``.
   * - 10
     - The level shifter's worst case lies at sf, 3.6 V, -40 C with 1.08 V logic.
     - Input NMOS loaded by 2.1 times the PMOS current of CI's slow corner.
     - moderate
     - Crossing runs at sf and fs with vddl 1.08 V.
     - level_shift bench at sf_cold and fs_cold (``make crossings``, doc/crossings.rst).
   * - 11
     - Offsets reach the three output phases with different weights.
     - X weights of 0.045, -0.028, -0.092 give spurs at Fs and 2Fs.
     - moderate
     - The X split gives every phase the same v1 weight; the v2 weights follow from H'(z) and
       differ by 0.6%.
     - ``tests/test_design.py`` (equal weights); calibrate bench.
   * - 12
     - Output-offset storage with a preamp gain of 10 leaves a tenth of the latch offset.
     - 0.5 mV at 3 sigma would need 35 um2 latch inputs.
     - moderate
     - Preamp gain about 22, latch and storage capacitors enlarged.
     - calibrate bench with mismatch.
   * - 13
     - A planted capacitor fault on a Y branch would not be caught by the images row.
     - One unit short on a Y branch leaves the images at 44 to 51 dB.
     - moderate
     - The planted images fault leaves the padding capacitor of one output phase unconnected
       instead (finding 19).
     - ``[[fault]]`` ``tests/faults/pad_open.patch`` through the model (row 36).
   * - 14
     - No port tells the DAC or the next stage where the Fs period and the output slots begin.
     - A DAC that updates on the tick where the input switch opens is sampled between two codes;
       a next stage sampling on the wrong tick reads the reset level.
     - serious
     - The controller drives ``sync`` (high in ticks 0 to 12). The DAC may move only in ticks
       16 to 30 and output slot l is valid at tick 24 + 12 l, both counted from sync.
     - tone, stopband and calibrate post scripts take every sample from sync alone and fail
       when the DAC moves outside its window or the sync period spreads by more than 0.01 tick.
   * - 15
     - The power row leaves out the controller, which exists only in co-simulation.
     - Analog at 640 uW passes while the chip draws 660 uW with 20 uW of logic.
     - moderate
     - The routed controller's power at 1.2 V and 13.824 MHz, with the activity of its
       self-checking bench, is added to the analog supplies' power in ``power_uw``.
     - tone bench ``power_uw`` (fails when the flow's power report is missing); ``make
       controller-power``.

Review of the revised plan
--------------------------

After the first cut the plan was revised (whole-unit capacitors, the half-LSB cell, a fixed
co-simulation lag, sampling windows for the polyphase copies) and a row was added for the drawn
loop. One reviewer read the revised plan with the landed design package and reported the
findings below, each rechecked on the package.

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - CI does not fit its budget once the slow runs finish.
     - Six 609 us runs and fifteen calibrate samples at about 7 s per simulated us pack to about
       119 minutes on 8 cores, longest first.
     - serious
     - CI is budgeted as packed finishing time. The stopband bench fits its two tones by least
       squares over 50 Fs periods and simulates 218.5 us instead of 609 us.
     - ``tests/test_measure.py`` (fit against the coherent figure, factor 2, short record,
       third tone); CI wall time in the README; ``make speed`` for the solver cost.
   * - 17
     - A 0.5 V step of the loop from vcm never swings the integrators both ways.
     - An OTA clipping 0.4 V above vcm at slow passes that row and every tone row.
     - serious
     - The loop row steps the input from 1.0 to 2.0 V and back.
     - ``loop_step`` bench on the loop alone, at every corner.
   * - 18
     - A loop row at -40 dB admits 1.2% of error in G or C.
     - G 1% off gives -41.7 dB and -0.087 dB of gain at 1.92 kHz.
     - moderate
     - The row is at -46 dB, and the reference recursion and the sampling get tests.
     - ``tests/test_step.py``; ``loop_step`` bench.
   * - 19
     - An X branch one unit short is no usable images fault.
     - Depending on the unit and the branch it leaves the images between 39.6 and 68.8 dB.
     - serious
     - The padding capacitor of one output phase left unconnected (31.5 to 34.4 dB at 25 fF).
     - ``[[fault]]`` ``tests/faults/pad_open.patch`` through the model (row 36).

Review of the first cut
-----------------------

A review of the landed first cut read its netlists, controller, testbenches and measurement code
and ran short testbenches at tt and slow. Each finding, its fix and the run that covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The calibration leaves the residual between -1.5 and -0.5 LSB.
     - The half-LSB cell raised vout during a search that settles from below; 35 of 217 offsets
       missed 2 mV at the tt LSB.
     - serious
     - The cell is off during the search and on after it.
     - ``search`` bench in Icarus: 201 offsets at three LSBs, residual within 0.485 LSB.
   * - 21
     - The co-simulated controller's output lag changes from period to period.
     - Sync rose 0 to 10.7 ns late over a tone run; one slot sample landed in the next edge's
       glitch, 7.5 mV off.
     - serious
     - A 1 ps co-simulation unit with the 40 ns output delay; samples half a tick before each
       switch opens; the sync spread printed and bounded.
     - ``sync_spread_ticks`` of every whole-interpolator bench (0.0006 tick in the tone run at
       tt); ``tests/test_measure.py``.
   * - 22
     - A step of about 2.5 mV in the accumulator's transfer near a node level of 1.27 V.
     - On its own it gives THD of -51.5 to -54.6 dBc, mostly HD3.
     - serious
     - The buffer was still slewing when the two-tick node reset opened. It now has a class AB
       output and a fold that keeps its current, and settles the reset to 1.6 to 4.7 mV; the
       step is gone, and a bow of 0.62 mV in phases 0 and 1 is left.
     - accumulator bench ``linearity_error_mv`` (61 levels of 20 mV, the real second
       integrator holding v2).
   * - 23
     - The second integrator has not settled when the Y copies sample it.
     - v2 off by -4.4 and +6.4 mV at tick 15: HD2 of -60.9 dBc and +0.9% of gain.
     - serious
     - The delayed copies sample over ticks 1 to 14, and s0 waits for phi2e to open. y2 alone
       still kicked v2 at tick 13, so ota_int2 was reshaped for more gm per microampere at the
       same current (hold error 0.27 mV at most) and the loop's layout redrawn with it.
     - ``ota_int_hold`` bench ``hold_error_high_mv`` and ``hold_error_low_mv`` with the real Y
       branches; stability bench loaded by the real branches in hold; ``loop_step`` bench.
   * - 24
     - The slow runs stop inside the buffer.
     - The folding node f2 went 0.26, 2.40, 0.33 V in 70 ns before the stop at 43.4 us.
     - serious
     - The fold's top sources carry more than both tails, so f2 stays under 0.36 V (diode
       clamps, tried first, stopped the tt run at 1.5 us). The slow runs still stop, at other
       output edges, where Newton's solution turns NaN.
     - ``ota_buf`` bench ``f2_max_v`` (row buffer_fold_swing) and ``reset_error_mv`` (row
       buffer_reset).
   * - 25
     - Testbenches that no row uses never run in CI, and the ota_int testbench stopped.
     - The ota_int transient stopped at its first step with rshunt.
     - moderate
     - Every block testbench has rows of the project's own; the ota_int testbench holds its
       operating point with reset switches instead of inductors.
     - the rows of the configuration; the run's report.
   * - 26
     - Swapped output phases pass the tests.
     - Slots 0 and 1 swapped gave -41.4 dB of track error and passed; so did a flipped
       interpolation sign in the edge finder.
     - moderate
     - A test with a fixed plateau in each slot and the sequence typed in, and one with a
       typed-in edge time.
     - ``tests/test_measure.py``.
   * - 27
     - Capacitors are single squares, not units.
     - The perimeter term makes a 0.85-unit square 1.4% off its area ratio.
     - serious
     - Every coefficient is a whole number of one unit cell, the unit and scale chosen by the
       package.
     - ``tests/test_design.py``; ``make capacitors`` checked against the committed file.
   * - 28
     - ``make`` shows nothing for an hour.
     - A tone run prints nothing until it ends.
     - minor
     - The co-simulated controller writes the simulated time to the run's log every four Fs
       periods.
     - the runs' logs.
   * - 29
     - The tone record's error wanders, partly numerically.
     - The mean error per Fs period ran from -7.8 to +11.9 mV, and the last period lay 16.5 mV
       below the first.
     - serious
     - With the fixed co-simulation lag the mean error per period runs from -2.9 to +1.0 mV,
       the first and the last period within 0.03 mV.
     - ``make tolerance`` (tone with tenfold tighter tolerances), recorded in the notes.

   * - 30
     - The second integrator's hold row misses at the ss_hot crossing.
     - With the reshaped ota_int2, 0.875 and 0.763 mV two ticks after y2's kick, against 0.5 mV;
       met at the four other crossings and at tt, slow and fast.
     - moderate
     - Open. The two OTAs already take 244 of the 250 uW at tt.
     - ``make crossings`` (``ota_int_hold`` bench), doc/crossings.rst.
   * - 31
     - The node reset misses at ss_hot.
     - ``reset_error_mv`` 15.05 mV against 8 mV.
     - moderate
     - Two node-size switches in parallel reset the node (7.79 mV at ss_hot).
     - ``ota_buf`` bench at the crossings, doc/notes/ota_buf-reset-hot.md.
   * - 32
     - The delayed copies' plate switches bend the transfer of output phases 0 and 1.
     - A bow of 0.61 mV in the accumulator bench at tt, against 0.15 mV in phase 2, whose bus
       carries no copies.
     - serious
     - The copies' plate switches are node-size, and a linear 10.6 fF cap on buses 0 and 1 stands
       in for the junction capacitance that they no longer add, so the phases keep one gain. 0.40,
       0.37 and 0.36 mV at tt, slow and fast.
     - ``accumulator`` bench ``linearity_error_mv`` and ``thd_share_dbc``; doc/thd-budget.rst.
   * - 33
     - The accumulator node floats before enable.
     - At slow the buffer's input pair pulled the open node from 0.63 to 1.46 V during the bias
       start-up, and Newton diverged at 1.6 us in two calibrate samples of five.
     - moderate
     - The controller keeps the node reset closed until the first clock after enable.
     - calibrate bench at slow; ``make search``; doc/notes/slow-corner-nan.md.
   * - 34
     - The solver still stops at controller edges at slow.
     - NaN Newton solutions at ticks 16 and 28 of some mismatch samples, and at enable in the
       tone bench after calibration.
     - serious
     - Open. Output edges from 100 ps to 5 ns move the stops but do not remove them.
     - calibrate and tone_cal benches at slow; doc/notes/slow-corner-nan.md.
   * - 35
     - The model's record lost the last output sample.
     - With ideal OTAs the model gave -64.6 dBc of THD at every amplitude, from one slot-2 sample
       7 mV off at the end of the record.
     - moderate
     - The testbench counts every sync and ends the run from a block of its own
       (doc/notes/model-record-end.md).
     - ``tests/test_model.py`` (every slot of a DC record against the loop's DC solution).
   * - 36
     - The padding capacitor of one output phase is left unconnected.
     - Phase 0 loses 4 cells of node capacitance (3.234 to 3.034 pF at tt), and the model gives
       images 32.8 dB below the tone.
     - planted
     - Caught by the images row through the model, whose node capacitances come from the node
       deck of the block simulations.
     - ``[[fault]]`` ``tests/faults/pad_open.patch``, fails ``spec:images``.
   * - 37
     - An X branch one unit short is no usable fault.
     - Depending on the unit and the branch it leaves the images between 39.6 and 68.8 dB, on
       either side of the 40 dB row.
     - none
     - No fault is planted there, and no unit was chosen so that one would be caught.
     - Recorded here only.
   * - 38
     - The successive-approximation search starts at the LSB.
     - The trial bits come in the order 0 to 5 and the final codes miss the ideal ones: 606
       failures of the controller's bench.
     - planted
     - Caught by the controller's self-checking bench around the model.
     - ``[[fault]]`` ``tests/faults/search_from_lsb.patch``, fails ``spec:logic_bench``.
   * - 39
     - The flow's own VCD reading left the controller's registers without activity.
     - OpenROAD's read_vcd matched only the top-level ports of the gate netlist, so internal
       activity was guessed from the inputs: 46.4 uW with the bench's activity, 70.2 uW with a
       toggling comparator.
     - moderate
     - ``flow/power.tcl`` sets each flop's activity from its own register in the VCD; both
       activities then give 53.1 to 53.2 uW.
     - ``make controller-power``; the tone bench's ``power_uw``.
   * - 40
     - The controller draws more than its share of the power budget.
     - 53.1 uW at 1.2 V and 13.824 MHz against the plan's 20 uW for logic, 73% of it in the
       flops' clock power and 9.7 uW in the clock tree.
     - minor
     - None. With the analog part the total stays inside the 650 uW row.
     - tone bench ``power_uw``.
   * - 41
     - The transistor benches settle for 30 Fs periods before their record.
     - The model shows that the start transient left after 30 periods puts -80 dBc into the
       harmonic bins at the tone bench's phase, and -69 dBc at another.
     - minor
     - None for the transistor benches, whose THD lies near -61 dBc. The model's records
       settle for 100 periods.
     - doc/model-records.rst.
   * - 42
     - The datasheet held a stored code inside the offset row at any temperature.
     - A held code's offset moves with temperature.
     - moderate
     - The offset rows give the three-slot mean at the calibration's temperature and supply.
     - No bench covers it.
