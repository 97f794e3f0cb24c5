# trim_dac: input steps coupled into the sink bias

## Cause

In the first cut the binary sinks were switched straight onto iout, so their drains followed the trim node, which follows the buffer input. Every 0.5 V input step was coupled through the sinks' gate-drain capacitance onto vbn. That node carries about 6 pF of sink gates (1 um fingers, 8 um long) and is held only by a diode at 0.4 to 0.8 uA, so it recovered with a time constant of about 270 ns. The sink current followed it, and the buffer output carried a tail of about 0.5 mV (I times R_t). The output resistance of the bare sinks also moved the shift by about 1 mV over the 1.0 to 2.0 V input range.

The ota_buf testbench at tt showed a 0.01% settling time of 720 ns, where the output error was still 0.2 mV at 500 ns and vbn of the DAC had moved by 1.8 mV.

## Fix

Both steering switches of every bit now go to a shared cascode, MCO to iout and its twin MCD to the dump at vdd, both with their gates on vcn. The sinks' drains stay within a few millivolts whatever the input, and the shift spread from 1.0 to 2.0 V fell to 0.02 mV. The fixed PMOS source got its own cascode MPFC.

A residual tail of about 30 uV then remained, because the iout swing reached vcn through the gate-drain capacitance of MCO, and vcn is held by a weak diode. A 1 pF cap_cmim (CN) on vcn took it down to about 10 uV.
