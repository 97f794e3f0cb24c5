Model records
=============

These records are too long for transistors, so we run them on the real-number model with its
parameters from the block simulations at each corner. Every figure below is from one run of
``make model-records`` on the commit that added this page: the blocks at tt, slow and fast,
once without mismatch and over ten mismatch samples, then ``python -m autoscip.records``. The
tables in ``doc/records/`` are that run's output. The loop is the extracted one, the other
blocks are schematics, and the controller is the RTL.

The model holds the OTAs' gain over their swing, their offsets, the capacitors as whole cells,
each phase's node capacitance, the buffer's gain and offset, the trim DAC and the comparator's
offset. It holds no charge injection, switch settling, noise or slewing, so its THD is that of
the OTAs' finite gain alone and is a floor, not a prediction of the transistors' THD.

THD against amplitude
---------------------

A 1.92 kHz tone over one coherent period, after 100 Fs periods of settling, with cal_skip and
code 32.

.. list-table::
   :header-rows: 1

   * - Amplitude
     - tt
     - slow
     - fast
   * - 0.1 Vpp
     - -118.8 dBc
     - -119.0 dBc
     - -118.0 dBc
   * - 0.5 Vpp
     - -104.5 dBc
     - -104.7 dBc
     - -103.7 dBc
   * - 1.0 Vpp
     - -97.2 dBc
     - -97.5 dBc
     - -96.1 dBc

The gain at 1.92 kHz moves by less than 0.001 dB over the amplitudes at each corner. The
transistors give -61.6, -61.5 and -63.0 dBc at 1 Vpp (README, Results), so the model confirms
that the OTAs' gain is not what limits THD. With the tone benches' 30 periods of settling the
model puts -80 dBc into the harmonic bins at the tone bench's phase and -69 dBc at another, from
the start transient that is left.

Frequency response
------------------

Sine inputs with 0.5 V amplitude over 3840 Fs periods (100 Hz bins). Above half of Fs the input
is the tone at Fs less the frequency, and the response is that of its image at the output. The
full tables are ``doc/records/response_CORNER.txt``.

.. list-table::
   :header-rows: 1

   * - Frequency
     - H'(z)
     - tt
     - slow
     - fast
   * - 100 Hz
     - 0.000 dB
     - -0.005 dB
     - +0.012 dB
     - -0.025 dB
   * - 1.9 kHz
     - +0.005 dB
     - -0.002 dB
     - +0.014 dB
     - -0.023 dB
   * - 4.8 kHz
     - -0.005 dB
     - -0.025 dB
     - -0.008 dB
     - -0.046 dB
   * - 10 kHz
     - -0.56 dB
     - -0.63 dB
     - -0.62 dB
     - -0.66 dB
   * - 76.8 kHz
     - -29.35 dB
     - -29.87 dB
     - -29.85 dB
     - -29.90 dB
   * - 180 kHz
     - -57.6 dB
     - -69.9 dB
     - -69.8 dB
     - -69.9 dB
   * - 200 kHz
     - -81.9 dB
     - -56.7 dB
     - -56.7 dB
     - -56.7 dB

The passband stays inside the 0.2 dB of the gain row up to the 4.8 kHz edge at every corner. In
the stopband the drawn array, with its capacitors rounded to whole cells, lies 0.5 dB below H'(z)
at 76.8 kHz, as the transistors do (29.9 dB of attenuation). Its notch moves from 201.6 kHz to
near 180 kHz, so the response near 200 kHz is 25 dB above that of H'(z), at -56.7 dB.

Offset after calibration
------------------------

The whole calibration from enable, with the loop input at vcm, over 1000 samples at each corner.
The ten mismatch samples of the blocks give the mean and the covariance of the parameters, and
each of the 1000 samples is a Gaussian draw from them, with a capacitor mismatch of its own. Ten
samples give the spread of each parameter to about 25%, so the tails below rest on that.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset before, mean and sigma
     - Offset after, mean and sigma
     - Within 2 mV
   * - tt
     - 2.0 mV, 15.7 mV
     - -0.07 mV, 0.51 mV
     - 998 of 1000
   * - slow
     - 1.3 mV, 15.4 mV
     - -0.10 mV, 0.49 mV
     - 1000 of 1000
   * - fast
     - 2.6 mV, 15.9 mV
     - 0.00 mV, 0.68 mV
     - 994 of 1000

Every sample that misses starts more than 44 mV off, outside the trim span at that corner (the
trim_span row gives 43.5 mV at fast). Every calibration ends 71 Fs periods after the first sync.

A first run drew each parameter on its own. That left out the correlation between the trim bits,
which share one bias, and the step from code 31 to 32 then spread with 0.74 mV against 0.34 mV
in the ten block samples at tt. Sample 136 then ended 2.5 mV off, because a comparator offset of
-0.40 mV dropped the MSB of a code that lay 0.19 mV below vcm.
