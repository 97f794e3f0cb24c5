autoscip tone: 1.92 kHz at 1 Vpp, calibration skipped at a mid code

.include ../spice/capacitors.spice
.include ../spice/loop.spice
.include ../spice/polyphase.spice
.include ../spice/accumulator.spice
.include ../spice/autoscip.spice
.include ../tests/cases/tone_dac.inc

.param cal_skip=1 preset5=1 preset4=0 preset3=0 preset2=0 preset1=0 preset0=0
.include interpolator.inc

.control
save v(sync_out) v(vin) v(xdut.xloop.vin_loop) v(vcm) v(vout) i(vdd) i(vddl)
* The largest step stays at 10 ns, because 20 ns moved the output samples by 0.47 mV.
tran 10n 609u 0 10n
wrdata tone.txt v(sync_out) v(vin) v(xdut.xloop.vin_loop) v(vcm) v(vout) i(vdd) i(vddl)
rusage cputime
.endc
.end
