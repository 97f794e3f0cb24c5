THD after calibration with mismatch
===================================

The tone bench measures THD with the offset search skipped, the trim DAC held at the preset
code 32 and the half-LSB cell off. A part in use runs with the code that its own search picked and
with the half-LSB cell on. We therefore run the same tone after a full calibration, with
transistor mismatch, at the slow corner, and record each sample's THD, gain and track error next
to its trim code and residual offset.

Bench
-----

``benches/tone_cal.sp`` is the tone deck with ``cal_skip=0`` and the preset code 0. Its DAC
staircase (``tests/cases/tone_cal_dac.inc``, written by ``python -m autoscip.stimulus tone_cal``)
holds vcm for 80 Fs periods after the first sync, while the controller resets the loop, waits and
runs the search. done rises 72 periods after the first sync, so the DAC first moves 7.3 periods
after it. The staircase that follows is the tone bench's own, delayed by exactly 80 periods: the
same 1.92 kHz at 1 Vpp, the same phase, and every step at tick 20. The last 200 periods of the
run therefore see the same input samples as the tone bench's record. The run is 817.5 us long,
1.34 times the tone deck.

The post script (``tone_cal`` in ``python/autoscip/bench.py``) takes every sample from the sync
port and computes the tone figures over the last 200 periods exactly as the tone bench does. It
also reads en, done and the six trim bits, and fails the run when en or done do not rise exactly
once, or when the DAC leaves vcm before done. It prints:

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Figure
     - Meaning
   * - ``track_error_db``
     - rms error of the 3Fs samples against H'(z), relative to the tone
   * - ``gain_error_db``
     - gain at 1.92 kHz against H'(z)
   * - ``thd_dbc``
     - harmonics 2 to 10 against the tone
   * - ``images_db``
     - largest image beside Fs against the tone
   * - ``offset_mv``
     - mean output over the record, the residual after calibration
   * - ``analog_power_uw``, ``sync_spread_ticks``
     - as in the tone bench
   * - ``done_clocks``
     - Fs clocks from en to done
   * - ``trim_code``
     - code left by the search, read at the end of the run

Running it
----------

``make thd-mismatch`` runs the bench through ``benches/thd_mismatch.toml`` at slow with five
mismatch samples (seeds 1 to 5) on five cores. It is not part of CI. Each sample's folder,
``build/thd-mismatch/spec/tone_cal/slow_sample_N/``, holds the simulation's ``run.log`` and the
post script's figures or message in ``post.log``. A sample that stops, or whose record fails a
check of the post script, gives no figure and is entered in the table as a failure with its
message.

The slow corner's NaN stops (``doc/notes/slow-corner-nan.md``) reach this deck too, because up to
209 us it holds the same circuit and input as the calibrate bench. In the cut runs below, four
of the five seeds stopped with "timestep too small" during the calibration, and in the full run
below all five stopped.

A sample that runs to its end takes about 50 CPU minutes, from the cut run's 3.7 s of CPU per
simulated us at slow (seed 4, with all eight cores busy), so the target takes about an hour of
wall time on five cores.

Check on a cut deck
-------------------

The deck, stimulus and post script were first checked on a scratch
copy cut to 113 Fs periods (296.5 us): the same 80 periods of hold and calibration, then a
19.2 kHz staircase (20 periods a cycle) with 10 periods of settling and a record of 20 periods.
The post script ran with its record shortened to those 20 periods (60 output samples, images in
bins 19 and 21). We ran seeds 1 to 5, and two more draws (seeds 110001 and 110002), at slow.

.. list-table::
   :header-rows: 1
   :widths: 14 34 52

   * - Seed
     - Outcome
     - Post script
   * - 1, 2
     - stopped at 1.607 and 1.600 us
     - none, as after every stop
   * - 3
     - stopped at 8.467 us
     - none
   * - 5, 110001
     - stopped at 74.44 and 86.59 us, in the search's wait
     - none
   * - 110002
     - stopped at 222.0 us, after the DAC had started
     - none
   * - 4
     - ran to 296.5 us in 20 minutes of wall time
     - done_clocks 72.04, trim_code 53, sync_spread_ticks 0.00065

In the seed 4 run, done rose at 189.60 us, on the sync edge of period 72, and the DAC first moved
at tick 20 of period 79. The output sat 35.9 mV below vcm before the search and 0.16 mV below it
in the mean of periods 74 to 79, after done and before the staircase. The tone figures of the
cut record mean nothing for THD (the settling after the first step is cut to 10 periods) and are
not given here.

With the cut tone, the post script's DAC window check failed that run. Near the negative peak
(vin about 1.0 V) vin rose by about 1 mV at the sync edge, where phi1 closes the loop's input
switch, and fell back by tick 2, in three periods. That check was given a 2 mV threshold for the cut alone, and the post
script then ran through. The 19.2 kHz staircase steps by up to 155 mV a period against 16 mV for
the 1.92 kHz tone, whose runs pass the check at every corner in CI, so we expect no such kick in
the full bench. The full run will show whether that holds.

Results
-------

We ran ``make thd-mismatch`` once, on commit 3ccdc02, whose controller outputs had 3 ns edges in
place of 100 ps (tried for the slow corner's stops and not kept, doc/notes/slow-corner-nan.md).
Every sample stopped with "timestep too small" and the NaN solution of that note, so no sample
gave a THD figure. The stop times, and where they fall in the Fs period after the first sync,
are from each sample's ``run.log``.

.. list-table::
   :header-rows: 1
   :widths: 10 20 30 40

   * - Sample
     - Stop
     - Fs period, tick after sync
     - State
   * - 1
     - 110.68 us
     - period 40, tick 33.4
     - waiting before the search
   * - 2
     - 253.91 us
     - period 95, tick 33.4
     - tone playing, 15 periods after the DAC started
   * - 3
     - 175.57 us
     - period 65, tick 30.4
     - waiting before the search
   * - 4
     - 70.97 us
     - period 25, tick 24.4
     - waiting before the search
   * - 5
     - 16.28 us
     - period 4, tick 24.4
     - waiting before the search

The target on the present commit, with 100 ps edges, has not been run. THD after calibration
with mismatch therefore has no figure at slow, and the row stands in ``signoff/pending``.
