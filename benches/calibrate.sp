autoscip calibrate: offset search from enable, input held at signal ground

.include ../spice/capacitors.spice
.include ../spice/loop.spice
.include ../spice/polyphase.spice
.include ../spice/accumulator.spice
.include ../spice/autoscip.spice

vdac dac 0 pwl(0 0 1u 1.5)
.param cal_skip=0 preset5=0 preset4=0 preset3=0 preset2=0 preset1=0 preset0=0
.include interpolator.inc

.control
save v(sync_out) v(en_in) v(done_out) v(vcm) v(vout) v(c_trim5) v(c_trim4) v(c_trim3) v(c_trim2) v(c_trim1) v(c_trim0)
* The largest step stays at 10 ns, because 20 ns moved the output samples by 0.47 mV.
tran 10n 205.5u 0 10n
wrdata calibrate.txt v(sync_out) v(en_in) v(done_out) v(vcm) v(vout)
wrdata calibrate_code.txt v(c_trim5) v(c_trim4) v(c_trim3) v(c_trim2) v(c_trim1) v(c_trim0)
rusage cputime
.endc
.end
