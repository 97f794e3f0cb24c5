autoscip datasheet
==================

autoscip is a switched-capacitor reconstruction interpolator for the transmit path of a
field-transmitter chip on IHP SG13G2. It takes the samples of a DAC at Fs = 384 kHz and gives
them out at 3Fs = 1.152 MHz through a second-order Chebyshev lowpass with a 4.8 kHz edge and
0.01 dB of ripple. Its output offset is nulled at enable by a 6-bit trim, and its buffer drives
5 pF.

The circuit is the optimum-implementation IIR interpolator of Martins and Franca (Electronics
Letters, 1992). A two-integrator loop clocked at Fs realises the denominator of H'(z), which
holds only z^-3 and z^-6, so no integrator settles at 3Fs. Two polyphase networks sample the
integrator outputs, and one output phase at a time shares its charge with a reset node that a
unity-gain buffer copies to vout. A controller in sg13g2_stdcell at 1.2 V makes every phase from
one 13.824 MHz clock and runs the offset calibration.

.. code-block:: text

    vin --[sel]--> damped integrator (ota_int, B, F, G) --v1--> A --> lossless integrator
    vcm --/              ^                                        (ota_int2, D) --+--v2
                         +-------------------- C <--------------------------------+
    v1, v2 --> polyphase networks x0..x4, y0..y4 --> buses 0, 1, 2 --> node (reset to vcm)
           --> ota_buf follower + trim_dac --> vout (5 pF)
    vout, vcm --> comparator --> autoscip_ctrl (1.2 V) --> level shifters --> every switch

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     - 3.3 V
     - analog supply and ground
   * - vddl
     - supply
     - 1.2 V
     - controller and the drivers ahead of the level shifters
   * - vin
     - input
     - analog
     - DAC output, 1.0 to 2.0 V, one level per Fs period
   * - vcm
     - input
     - analog
     - signal ground, 1.5 V
   * - ibias
     - input
     - analog
     - 10 uA reference current
   * - vout
     - output
     - analog
     - interpolated output at 3Fs, into 5 pF
   * - clk
     - input
     - 1.2 V
     - 13.824 MHz master clock, 36 ticks per Fs period
   * - rst_n, en
     - input
     - 1.2 V
     - asynchronous reset, and the enable that starts the calibration
   * - cal_skip, trim_preset[5:0]
     - input
     - 1.2 V
     - sampled at enable: skip the search and hold the preset code
   * - done
     - output
     - 1.2 V
     - calibration finished, vin reaches the loop
   * - sync
     - output
     - 1.2 V
     - high in ticks 0 to 12 of every Fs period

Timing
------

All timing is counted in clk ticks (72.34 ns) from the rising edge of sync.

.. list-table::
   :header-rows: 1

   * - Event
     - Ticks after sync
   * - vin must be stable
     - 0 to 12
   * - loop input sampled (phi1e opens)
     - 12
   * - vin may change
     - 16 to 30
   * - output slot 0, 1, 2 valid (sample in the last tick of the slot)
     - 23 to 24, 35 to 36, 47 to 48
   * - vout returns to vcm (node reset)
     - 13 to 15, 25 to 27, 1 to 3

Output slot 2 of a period ends in the next period, 12 ticks after its sync. A slot is valid for
the last half of its 8-tick transfer, and the benches sample it half a tick before the transfer
switch opens.

Supplies and operating range
----------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vddl
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - vin
     - 1.0 V
     - 1.5 V
     - 2.0 V
   * - clk
     -
     - 13.824 MHz
     -
   * - Load on vout
     -
     - 5 pF
     -

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, worst passives, vddl 1.08 V) and fast
(ff, 3.6 V, 125 C, best passives, vddl 1.32 V).

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from ``signoff run`` in ``make test`` on a clean
clone of commit 6118f57, whose circuits are those of this release: the two-integrator loop drawn
and extracted for capacitance, the other blocks as schematics with junction areas and estimated
wire loads, and the controller co-simulated as RTL. Minimum and maximum are over the tt, slow
and fast corners, and typical is tt.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 8 36

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - Gain at 1.92 kHz against H'(z), 1 Vpp
     - +0.009
     - +0.013
     - +0.028
     - dB
     - tone bench, transistors, extracted loop
   * - Attenuation at 76.8 kHz against 1.92 kHz
     - 29.9
     - 29.9
     - 29.9
     - dB
     - stopband bench, transistors, extracted loop
   * - THD at 1.92 kHz, 1 Vpp, harmonics 2 to 10
     - -63.0
     - -61.6
     - -61.5
     - dBc
     - tone bench, transistors, extracted loop
   * - Track error of the 3Fs samples against H'(z)
     - -48.2
     - -47.9
     - -46.3
     - dB
     - tone bench, transistors, extracted loop
   * - Images beside 384 and 768 kHz, below the tone
     - 52.9
     - 54.1
     - 55.3
     - dB
     - model bench, model with capacitor mismatch, 10 samples at each corner (typical: median at tt)
   * - Images without mismatch
     - 52.4
     - 53.5
     - 54.8
     - dB
     - tone bench, transistors, extracted loop
   * - Output offset before calibration
     - -17.7
     -
     - +14.6
     - mV
     - calibrate bench, transistors with mismatch, 5 samples at tt and fast (slow: 2 samples ran)
   * - Output offset after calibration, mean of the three output slots with vin at vcm, at the
       temperature and supply of the calibration
     - -1.13
     -
     - +0.53
     - mV
     - calibrate bench, the same samples
   * - Output offset after calibration, sigma of the same three-slot mean, at the temperature
       and supply of the calibration
     - 0.49
     - 0.51
     - 0.68
     - mV
     - model, 1000 samples at each corner (doc/model-records.rst)
   * - Calibration time from enable to done
     -
     - 72.04
     -
     - Fs clocks
     - calibrate bench, every run that finished
   * - Output noise in the 4.8 kHz band
     - 124
     - 139
     - 160
     - uVrms
     - noise bench, a .noise estimate of the blocks
   * - Power from both supplies
     -
     - 536.9
     -
     - uW
     - tone bench at tt, analog supplies and routed controller
   * - Power of the analog part
     - 427
     - 484
     - 542
     - uW
     - tone bench, transistors, extracted loop
   * - Power of the controller at 1.2 V, 13.824 MHz
     -
     - 53.1
     -
     - uW
     - routed controller, OpenROAD power report with the controller bench's activity
   * - Model gain less transistor gain at 1.92 kHz
     - -0.037
     - -0.020
     - -0.019
     - dB
     - tone bench, model and extracted-loop transistors at the same corner
   * - Phase margin, integrators and buffer
     - 66.9
     -
     -
     - deg
     - stability bench, real loads
   * - Controller setup and hold slack, slow and fast, 5% derate
     - 0.09
     -
     - 55.55
     - ns
     - routed controller, stock OpenROAD flow (``make flow``), 374 cells on a 150 um square die

Rows that are not met
~~~~~~~~~~~~~~~~~~~~~

- Offset after calibration and calibration time at slow. Three calibrate samples of five stop in
  the simulator at enable, where Newton's solution turns NaN at a controller edge. The two that
  run calibrate to -0.56 and -0.15 mV in 72.04 Fs clocks. No edge time or solver option tried so
  far removes the stop.
- The buffer draws 52.8 uA at tt against its 45.5 uA share of the power budget, so that its
  folding node never rails while it slews. The whole IP stays inside the 650 uW row.
- The loop's step row is met on the extracted loop (-55.6 dB at tt against -46 dB), but its
  bench's neighbours are not drawn, so the row is held open.
- The stretch rows are not met: THD is -61.5 to -63.0 dBc against -70, and the noise estimate is
  124 to 160 uVrms against 100 uVrms.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the model's records in
``doc/records/`` and from the runs named under each.

.. figure:: response.png

   Frequency response. Lines are the model at each corner and H'(z); the points are the
   transistors' gain at 1.92 kHz and 76.8 kHz (the ``make test`` run above).

.. figure:: spectrum.png

   Output spectrum of the 1.92 kHz, 1 Vpp tone at tt, extracted loop, 600 samples at 3Fs over one
   coherent period (the ``make test`` run above).

.. figure:: calibration.png

   Calibration from enable to done at tt, transistors with mismatch sample 1: vout about vcm and
   the trim code (the ``make test`` run above).

.. figure:: offset.png

   Output offset before and after calibration: the model over 1000 samples at each corner, and
   the transistors' calibrate samples (the ``make test`` run above).

.. figure:: loop_layout.png

   Layout of the two-integrator loop in common centroid.

Application notes
-----------------

Driving vin from a DAC
   The DAC should count its samples from the rising edge of sync and move in ticks 16 to 30 of
   the period, which are inside phi2, when the loop's input switch is open. A level presented
   after tick 0 must settle to 0.01% before tick 12 through the DAC's own source resistance;
   the benches use 1 kOhm and a 2 ns edge. vin is held at vcm inside the IP until done, so the
   DAC can start at any time before done without disturbing the calibration.

Reading vout at 3Fs
   The next stage should sample vout once per output slot, in the last tick of each transfer
   (ticks 23, 35 and 47 after sync, counted on from the same sync for slot 2). Between slots vout
   returns to vcm plus the trimmed offset for two ticks, so a sample taken in a reset window
   reads zero, not the signal. The three output slots of one Fs period are the samples of the
   interpolated sequence in the order 0, 1, 2. The offset search compares output slot 0 alone,
   and slot 2 sits above slots 0 and 1. A single slot can therefore lie further from vcm than
   the offset row gives, and at fast slot 2 alone can exceed 2 mV while the mean of the three
   slots meets the row.

Start-up sequence
   Hold rst_n low until vdd, vddl, ibias and clk are up, then release it. While en is low the
   node reset stays closed and the integrators are reset. When en rises the controller resets
   the integrators for 2 Fs periods, holds the loop input at vcm for 64 periods while the loop
   settles to its own offset, and then runs the 6-bit search from the MSB, one bit per period.
   done rises 72 Fs periods after enable, the comparator is powered down, and vin reaches the
   loop from the next period. The output follows the input after about 30 Fs periods more.

Trimming in test with cal_skip
   A part can be trimmed once in test and then start without the search. Run one calibration
   with cal_skip low, read the code (trim[5:0] inside the controller, observable on a test bus
   of the chip), and store it. In the field, tie cal_skip high and drive trim_preset with the
   stored code: at enable the controller holds the preset code, skips the wait and the search,
   and raises done after the 2 reset periods. The half-LSB cell stays off with cal_skip, so the
   output with a stored code lies half an LSB (about 0.75 mV) below the output that the search
   left with the same code. The residual lies between -1 and 0 LSB at the temperature and supply
   at which the code was found. With the code held, the offset moves with temperature, and a
   code found at room temperature can leave the 2 mV row when the part is hot.
