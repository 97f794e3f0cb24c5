Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below was shown with a failing case worked by hand. The table gives the fix
that the design carries and the test or run that covers it. Findings 10 and 13, and the cases
whose parts are not built yet, are listed as coming with those parts.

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
       no analog step is cut back. Still over budget: about 70 CPU minutes a tone run at tt.
     - tone runs at tt and fast timed in CI, recorded in the README; the slow run stops early
       (doc/notes/corner-convergence.md), so its time is not known.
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
     - comes with the crossings (doc/crossings.rst, not written yet).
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
     - The planted capacitor fault removes a unit from an X branch.
     - comes with the real-number model.
   * - 14
     - No port tells the DAC or the next stage where the Fs period and the output slots begin.
     - A DAC that updates on the tick where the input switch opens is sampled between two codes;
       a next stage sampling on the wrong tick reads the reset level.
     - serious
     - The controller drives ``sync`` (high in ticks 0 to 12). The DAC may move only in ticks
       16 to 30 and output slot l is valid at tick 24 + 12 l, both counted from sync.
     - tone, stopband and calibrate post scripts take every sample from sync alone and fail
       when the DAC moves outside its window.
   * - 15
     - The power row leaves out the controller, which exists only in co-simulation.
     - Analog at 640 uW passes while the chip draws 660 uW with 20 uW of logic.
     - moderate
     - The routed controller's power at 1.2 V and 13.824 MHz is to be added to ``power_uw``.
     - not built yet: the controller flow comes later, and the row stays pending until then.
