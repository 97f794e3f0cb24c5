Crossings of the specification's ranges
=======================================

CI judges every block at tt, slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). The
specification's ranges also allow the crossings between those corners, so each block's short
testbench was run once at the crossings below, outside CI, with the rows of
``signoff/autoscip.toml`` and ``signoff/autoscip.limits.toml``. Every figure was judged by
``signoff sim`` itself (``spec/table.md`` of the run). The blocks are schematics with junction
areas and estimated wire loads, run with the solver settings of the configuration.

We ran ``make crossings`` on commit 6dd2031 with ``ota_int_hold`` added to the bench list, and
reran the integrator and accumulator benches on commit 77511a9, which carries the reshaped ota_int2
and the node-size plate switches of the delayed copies (the tables say which). The target runs
two commands:

.. code-block:: sh

   signoff sim benches/crossings.toml stability overlap trim noise ota_int ota_int_hold ota_buf \
       bias comparator level_shift tgate accumulator \
       --corner ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs -j 3 --out build/crossings/ranges
   signoff sim benches/crossings.toml level_shift --corner sf_cold,fs_cold -j 2 \
       --out build/crossings/shifters

The first command took about 15 minutes of wall time on a loaded 8-core machine, and the second
one minute. The first command exits non-zero when a row is missed, which used to stop the target
before the shifters, so the target now runs both and fails afterwards.

Corners
-------

================  =======  =======  ========  =======  ==========================
Corner            Process  vdd      vddl      temp     res, cap, hbt
================  =======  =======  ========  =======  ==========================
ss_hot            ss       3.0 V    1.08 V    125 C    wcs
ff_low_hot        ff       3.0 V    1.08 V    125 C    bcs
ff_cold           ff       3.6 V    1.32 V    -40 C    bcs
tt_wcs            tt       3.3 V    1.2 V     27 C     wcs
tt_bcs            tt       3.3 V    1.2 V     27 C     bcs
sf_cold           sf       3.6 V    1.08 V    -40 C    typical
fs_cold           fs       3.0 V    1.08 V    -40 C    typical
================  =======  =======  ========  =======  ==========================

sf_cold and fs_cold serve the level shifters alone. Their worst case is set by the transistors
and the 1.08 V logic supply, so the passives stay at the kit's typical libraries.

Results
-------

Every figure below is from the run above unless the text names another. Misses are marked with
an asterisk. The limits are those of the rows, and a row that the configuration holds at one
corner only is printed here at each crossing and marked as such.

Integrator OTAs (``ota_int`` testbench), rerun with the reshaped ota_int2 and the redrawn loop
(``signoff sim benches/crossings.toml ota_int ota_int_hold stability --corner
ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs -j 2``).

===========================  ==============  ======  ==========  =======  ======  ======
Row                          Limit           ss_hot  ff_low_hot  ff_cold  tt_wcs  tt_bcs
===========================  ==============  ======  ==========  =======  ======  ======
integrator1_gain (dB)        at least 70     89.14   87.75       89.69    89.73   89.73
integrator2_gain (dB)        at least 70     80.88   80.43       81.14    81.32   81.32
integrator1_settling_up      at most 940 ns  359.2   339.4       282.4    334.7   305.9
integrator1_settling_down    at most 940 ns  398.2   306.6       203.2    348.6   224.8
integrator2_settling_up      at most 868 ns  308.8   261.9       172.8    276.0   187.6
integrator2_settling_down    at most 868 ns  300.9   287.7       171.9    272.8   182.0
integrator_power (tt only)   at most 250 uW  221.9   221.9       265.9    243.9   243.9
===========================  ==============  ======  ==========  =======  ======  ======

Second integrator in hold (``ota_int_hold`` testbench), from the same rerun.

==========================  =============  =======  ==========  =======  =======  =======
Row                         Limit          ss_hot   ff_low_hot  ff_cold  tt_wcs   tt_bcs
==========================  =============  =======  ==========  =======  =======  =======
integrator2_hold_high (mV)  at most 0.5    0.875*   0.138       0.085    0.121    0.209
integrator2_hold_low (mV)   at most 0.5    0.763*   0.029       0.051    0.058    0.172
==========================  =============  =======  ==========  =======  =======  =======

Stability (``stability`` testbench), from the same rerun.

==============================  ===========  ======  ==========  =======  ======  ======
Row                             Limit        ss_hot  ff_low_hot  ff_cold  tt_wcs  tt_bcs
==============================  ===========  ======  ==========  =======  ======  ======
stability_integrator1 (deg)     at least 60  77.02   70.03       74.22    81.24   72.31
stability_integrator2 (deg)     at least 60  82.94   72.19       75.87    84.34   76.15
stability_buffer (deg)          at least 60  75.14   64.51       72.73    80.41   68.33
==============================  ===========  ======  ==========  =======  ======  ======

Buffer (``ota_buf`` and ``overlap`` testbenches). buffer_reset is given before and after the fix
described below. The overlap rows are set at slow only.

===============================  ===============  ======  ==========  =======  ======  ======
Row                              Limit            ss_hot  ff_low_hot  ff_cold  tt_wcs  tt_bcs
===============================  ===============  ======  ==========  =======  ======  ======
buffer_settling (ns)             at most 500      244.3   255.8       169.2    225.0   171.2
buffer_settling_one_pair (ns)    at most 500      301.1   266.0       169.2    220.3   199.5
buffer_fold_swing (V)            at most 1.2      0.335   0.357       0.299    0.307   0.310
buffer_reset (mV), before        at most 8        15.05*  6.518       0.245    4.359   0.777
buffer_reset (mV), after         at most 8        7.792   5.625       0.239    3.691   0.584
buffer_supply (uA, tt only)      at most 45.5     52.68   53.86       53.82    52.82   52.82
buffer_overlap_low (V, slow)     at most 1.1      0.595   0.504       0.634    0.636   0.636
buffer_overlap_high (V, slow)    at least 1.9     2.396   2.499       2.902    2.619   2.619
===============================  ===============  ======  ==========  =======  ======  ======

Trim DAC, accumulator and noise (``trim``, ``accumulator`` and ``noise`` testbenches). The
accumulator figures are from a rerun with the node-size plate switches on the delayed copies.
noise_stretch is a stretch row, a .noise estimate, and gates nothing.

==============================  ==============  ======  ==========  =======  ======  ======
Row                             Limit           ss_hot  ff_low_hot  ff_cold  tt_wcs  tt_bcs
==============================  ==============  ======  ==========  =======  ======  ======
trim_span (mV)                  at least 40     52.82   43.42       42.23    51.88   42.48
accumulator_linearity (mV)      at most 0.5     0.353   0.221       0.467    0.379   0.421
noise_stretch (uVrms)           at most 100     167.3   160.5       118.6    139.0   140.3
==============================  ==============  ======  ==========  =======  ======  ======

Bias, comparator and switches (``bias``, ``comparator`` and ``tgate`` testbenches).

================================  ===============  =======  ==========  =======  =======  =======
Row                               Limit            ss_hot   ff_low_hot  ff_cold  tt_wcs   tt_bcs
================================  ===============  =======  ==========  =======  =======  =======
bias_mirror (%)                   at most 1        0.0097   0.0157      0.0456   0.0190   0.0190
bias_startup (uA)                 at least 1.9     2.000    2.000       2.001    2.000    2.000
comparator_resolves_up            at least 1       1        1           1        1        1
comparator_resolves_down          at least 1       1        1           1        1        1
comparator_delay (ns)             at most 72       1.365    1.236       0.778    0.986    1.019
comparator_power_down (uA)        at most 0.1      0.0007   0.0018      0.0004   0.0004   0.0004
switch_branch_ron (kOhm)          at most 5        4.666    3.349       1.461    2.506    2.506
switch_node_ron (kOhm)            at most 10       9.390    6.712       2.998    5.008    5.008
switch_wide_ron (kOhm)            at most 1        0.629    0.419       0.205    0.381    0.381
================================  ===============  =======  ==========  =======  =======  =======

Level shifters (``level_shift`` testbench), with sf_cold and fs_cold from the second command.

======================  ===========  ======  ==========  =======  ======  ======  =======  =======
Row                     Limit        ss_hot  ff_low_hot  ff_cold  tt_wcs  tt_bcs  sf_cold  fs_cold
======================  ===========  ======  ==========  =======  ======  ======  =======  =======
level_up_rise (ns)      at most 7.2  0.628   0.393       0.199    0.330   0.330   0.418    0.342
level_up_fall (ns)      at most 7.2  2.315   1.860       0.958    1.408   1.408   1.223    1.271
level_down_rise (ns)    at most 7.2  0.678   0.496       0.274    0.424   0.424   0.432    0.553
level_down_fall (ns)    at most 7.2  0.069   0.053       0.025    0.039   0.039   0.020    0.029
======================  ===========  ======  ==========  =======  ======  ======  =======  =======

Misses
------

- buffer_reset missed at ss_hot with 15.05 mV. It is mended (below).
- integrator2_hold_high and integrator2_hold_low missed at every crossing with the first
  ota_int2, by 1.2 to 4.4 mV against 0.5 mV. The reshaped ota_int2
  (ota_int2-hold-bandwidth.md) meets both at four crossings and misses them at ss_hot, with 0.875
  and 0.763 mV. There the hold loop is slowest, with the slow devices at 125 C and the wcs
  capacitors, and the two ticks after y2's kick leave about twice the error that the row allows.
  The OTAs already take 244 of the 250 uW at tt, so more current is not the fix, and the case is
  listed as open in ``signoff/pending``.
- accumulator_linearity missed at ff_cold (0.814 mV), tt_bcs (0.679 mV) and tt_wcs (0.554 mV)
  with the copies' plate switches at branch size. With node-size switches and the bus trims
  (doc/notes/accumulator-copy-junctions.md) it is met at every crossing, as the table gives
  (``signoff sim benches/crossings.toml accumulator --corner ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs
  -j 2``).

Rows that the configuration holds at one corner read as follows at the crossings:

- integrator_power reads 265.9 uW at ff_cold, above 250 uW. The row is set at typical, where the
  power budget is, so this is no miss, but the supply current of both OTAs is the same 74 uA at
  every corner, and the power follows vdd.
- buffer_supply reads 52.7 to 53.9 uA, against 52.8 uA at tt, which already stands on the pending
  list.
- The overlap rows are set at slow and are met at every crossing as well.

Fix of the node reset
---------------------

At ss_hot the reset switch of the accumulator node is at its highest on-resistance, so the node
was still 3.5 mV off vcm after its two ticks, and the buffer, at its least bandwidth, trailed it
by another 11 mV. The node is now reset by two tgate_node in parallel, in the accumulator and in
the copy of it in the ota_buf testbench (doc/notes/ota_buf-reset-hot.md). The ota_buf testbench
was rerun with the change at tt, slow, fast and the five crossings:

.. code-block:: sh

   signoff sim benches/crossings.toml ota_buf --corner tt,slow,fast,ss_hot,ff_low_hot,ff_cold,tt_wcs,tt_bcs -j 3 --out build/fix/ota_buf

==============  ===========  =====  =====  =====  ======  ==========  =======  ======  ======
Figure          Limit        tt     slow   fast   ss_hot  ff_low_hot  ff_cold  tt_wcs  tt_bcs
==============  ===========  =====  =====  =====  ======  ==========  =======  ======  ======
reset_error_mv  at most 8    1.46   3.42   3.47   7.79    5.63        0.239    3.69    0.584
release_mv                   0.017  0.038  0.044  0.080   0.073       0.003    0.041   0.008
==============  ===========  =====  =====  =====  ======  ==========  =======  ======  ======

The other buffer rows do not change, because they come from buffers without the node reset. The
margin at ss_hot is 0.2 mV, now set by the rising reset and the buffer alone. With the two
switches the accumulator testbench gave 0.618, 0.549 and 0.579 mV at tt, slow and fast, and 0.489
and 0.817 mV at ss_hot and ff_cold (0.617, 0.544, 0.489 and 0.814 mV before, tt and slow from
doc/notes/ota_buf-class-ab.md), so the bow barely moves. The runs at slow, fast and ff_cold were

.. code-block:: sh

   signoff sim benches/crossings.toml accumulator --corner slow,fast,ff_cold -j 3 --out build/fix/accumulator

and those at tt and ss_hot used a scratch copy of the deck with the same two switches.

Not run
-------

- The whole-interpolator benches (tone, stopband, calibrate) were not run at the crossings. The
  specification asks for each block's shortest bench there, and a tone run takes over half an
  hour at one corner. 
- The loop step bench of ``signoff/loop.toml`` was not run at the crossings. Its row is held
  open for the bench's undrawn neighbours.
- The offset search (``search``) has no transistors, so no corner bears on it.
- No mismatch samples were drawn. The crossings are nominal runs, one per corner.
