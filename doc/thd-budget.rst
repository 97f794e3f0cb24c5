THD budget by block
===================

The specification allows -60 dBc of THD for the 1.92 kHz tone at 1 Vpp. We design to -66 dBc, so
that the blocks' shares, summed as squares, leave 6 dB for what the short benches do not see.
Each share below comes from the block's own testbench, at the corner named, on the design of
commit 7159a44. The whole tone run is given beside the sum.

Shares
------

=================================  ========================================  =====  =====  =====
Block                              Testbench figure                          tt     slow   fast
=================================  ========================================  =====  =====  =====
Accumulator, buffer, polyphase     ``accumulator`` thd_share_dbc             -69.1  -68.7  -69.1
Second integrator in hold          ``ota_int_hold``, bound from hold errors  -83.6  -88.3  -74.4
Second integrator, open-loop gain  ``ota_int`` a0_int2_min_db, bound         -81.3  -81.3  -80.4
First integrator, open-loop gain   ``ota_int`` a0_min_db, bound              -89.7  -90.0  -88.5
Sum of squares                                                               -68.7  -68.4  -67.7
=================================  ========================================  =====  =====  =====

How each share is found:

- The accumulator testbench holds v2 at 61 levels, 20 mV apart, with the real second integrator,
  and reads every output phase. Its post script fits a fifth-order polynomial to each phase's
  deviation from its straight line, applies it to the ideal output of the tone testbench (one
  period of 600 samples at 3Fs, at the measured offset), and gives the harmonics 2 to 10 against
  the tone (``measure.residue_thd_dbc``, tested with typed-in square and cubic deviations).
- The hold errors of the second integrator at v2 = vcm +- 0.6 V, the tone's own swing of v2, are
  taken as wholly even, which bounds HD2 by their sum over four times 0.6 V.
- An integrator with least open-loop gain A over its swing moves its output by at most 1/A of the
  swing, which bounds its share by 1/A.

The runs were ``signoff sim signoff/autoscip.toml accumulator --corner tt,slow,fast`` and
``signoff sim signoff/autoscip.toml ota_int ota_int_hold --corner tt,slow,fast``, all on the
schematics. The input switch and the loop's sampling have no share here, because no short
testbench gives one.

Whole tone run
--------------

The tone testbench with the extracted loop gave the figures below (``signoff sim
signoff/autoscip.toml tone --corner tt,slow,fast`` on commit 7159a44). The harmonics of each output
phase were read from the same records.

==============================  =======  =======  =======
Figure                          tt       slow     fast
==============================  =======  =======  =======
thd_dbc                         -61.6    -61.5    -63.0
HD2                             -61.9    -61.7    -63.4
largest other harmonic          -76.1    -78.3    -75.9
HD2 of phases 0 and 1           -60.4    -60.2    -61.8
HD2 of phase 2                  -65.8    -65.9    -67.2
Sum of the block shares         -68.7    -68.4    -67.7
==============================  =======  =======  =======

Every corner meets the row, but the whole run lies 4.7 to 7 dB above the sum of the shares. HD2
dominates, and it sits in output phases 0 and 1, which take the delayed copies of x3, x4, y3 and
y4. The accumulator testbench, with v1 at vcm and v2 moving by 20 mV every two periods, shows
only -69 dBc there, so the rest comes with the loop running, where the copies sample v1 and a v2
that moves in every period. It is not found yet, and the design target of -66 dBc is missed.

Earlier states
--------------

========================================================  =================  =========
Design state (tone testbench, tt, extracted loop)         Accumulator share  THD
========================================================  =================  =========
First ota_int2, copies on branch switches (tgate)         not measured       -59.5 dBc
Reshaped ota_int2, copies on branch switches (tgate)      -65.6 dBc          -59.8 dBc
Reshaped ota_int2, copies on node switches (tgate_node)   -69.1 dBc          -61.6 dBc
========================================================  =================  =========

The first row is from the CI run of commit 24a544f, the others from ``signoff sim`` runs of the
tone and accumulator testbenches at tt. The second row's tone run had the reshaped ota_int2 but
neither the node reset held before enable nor the second node reset switch, and the third is
the table above.
