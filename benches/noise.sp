autoscip noise: OTA noise densities for the sampled-noise estimate

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
xbias vdd vss ibias ib_int1 ib_int2 ib_buf ib_trim ib_cmp bias

* INTEGRATOR OTAS AS FOLLOWERS
* A follower gives the input-referred noise over the OTA's own closed-loop bandwidth, which the
* integrators sample at the end of every phase.
vin1 in1 0 dc 1.5 ac 1
xota1 vdd vss ib_int1 in1 out1 out1 ota_int
cl1 out1 0 0.8p
vin2 in2 0 dc 1.5 ac 1
xota2 vdd vss ib_int2 in2 out2 out2 ota_int2
cl2 out2 0 8.4p

* BUFFER INTO ITS LOAD
vin3 in3 0 dc 1.5 ac 1
xbuf vdd vss ib_buf in3 out3 trim3 ota_buf
cl3 out3 0 5p
* trim dac output capacitance stand-in
ct3 trim3 0 50f
ich vdd ib_cmp 2u
ict vdd ib_trim 2u

.control
noise v(out1) vin1 dec 20 1 1e9
setplot noise2
print onoise_total > noise_int1_wide.txt
noise v(out1) vin1 dec 20 1 4.8e3
setplot noise4
print onoise_total > noise_int1_band.txt
noise v(out2) vin2 dec 20 1 1e9
setplot noise6
print onoise_total > noise_int2_wide.txt
noise v(out2) vin2 dec 20 1 4.8e3
setplot noise8
print onoise_total > noise_int2_band.txt
noise v(out3) vin3 dec 20 1 1e9
setplot noise10
print onoise_total > noise_buf_wide.txt
noise v(out3) vin3 dec 20 1 4.8e3
setplot noise12
print onoise_total > noise_buf_band.txt
.endc
.end
