autoscip tone after calibration: offset search with the input at vcm, then 1.92 kHz at 1 Vpp

.include ../spice/capacitors.spice
.include ../spice/loop.spice
.include ../spice/polyphase.spice
.include ../spice/accumulator.spice
.include ../spice/autoscip.spice
.include ../tests/cases/tone_cal_dac.inc

.param cal_skip=0 preset5=0 preset4=0 preset3=0 preset2=0 preset1=0 preset0=0
.include interpolator.inc

.control
save v(sync_out) v(vin) v(xdut.xloop.vin_loop) v(vcm) v(vout) i(vdd) i(vddl)
save v(en_in) v(done_out) v(c_trim5) v(c_trim4) v(c_trim3) v(c_trim2) v(c_trim1) v(c_trim0)
* The largest step stays at 10 ns, because 20 ns moved the output samples by 0.47 mV.
tran 10n 817.5u 0 10n
wrdata tone_cal.txt v(sync_out) v(vin) v(xdut.xloop.vin_loop) v(vcm) v(vout) i(vdd) i(vddl)
wrdata tone_cal_code.txt v(en_in) v(done_out) v(c_trim5) v(c_trim4) v(c_trim3) v(c_trim2) v(c_trim1) v(c_trim0)
rusage cputime
.endc
.end
