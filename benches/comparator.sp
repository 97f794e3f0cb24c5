comparator resolving a 0.25 mV input of either sign

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm_source cm_source 0 1.5
rcm cm_source inn 100

* BIAS SINK
* An NMOS mirror from its own supply sinks the 2 uA, so it drops to leakage when the header opens.
vbias_supply bias_supply 0 {vdd}
iref bias_supply bias_ref 2u
xmirror_ref bias_ref bias_ref 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmirror_out ib bias_ref 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* BUFFER OUTPUT
* vcm - 0.25 mV, then + 0.25 mV, then - 0.25 mV, one Fs period each, from 500 Ohm into 5 pF
vinp inp_source 0 pwl(0 {1.5-0.25m} 1.00n {1.5-0.25m} 2604.17n {1.5-0.25m} 2605.17n {1.5+0.25m} 5208.33n {1.5+0.25m} 5209.33n {1.5-0.25m})
rinp inp_source inp 500
cinp inp 0 5p

* CONTROLS
vaz az 0 pwl(0 0 144.68n 0 145.68n {vdd} 1157.41n {vdd} 1158.41n 0 2748.84n 0 2749.84n {vdd} 3761.57n {vdd} 3762.57n 0 5353.01n 0 5354.01n {vdd} 6365.74n {vdd} 6366.74n 0)
vazn azn 0 pwl(0 {vdd} 144.68n {vdd} 145.68n 0 1157.41n 0 1158.41n {vdd} 2748.84n {vdd} 2749.84n 0 3761.57n 0 3762.57n {vdd} 5353.01n {vdd} 5354.01n 0 6365.74n 0 6366.74n {vdd})
vclk clk 0 pwl(0 0 1808.45n 0 1809.45n {vdd} 1953.12n {vdd} 1954.13n 0 4412.62n 0 4413.62n {vdd} 4557.29n {vdd} 4558.29n 0 7016.78n 0 7017.78n {vdd} 7161.46n {vdd} 7162.46n 0)
vpd pd 0 pwl(0 0 7812.50n 0 7813.50n {vdd} 13020.83n {vdd} 13021.83n 0)
vpdn pdn 0 pwl(0 {vdd} 7812.50n {vdd} 7813.50n 0 13020.83n 0 13021.83n {vdd})

xdut vdd 0 ib inp inn az azn clk pd pdn out comparator
cload out 0 10f

.control
save v(out) v(clk) v(vdd) i(vdd)
tran 0.2n 10416.67n 0 1n
let half = v(vdd)[0]/2
meas tran out_warmup find v(out) at=1953.12n
meas tran out_pos find v(out) at=4557.29n
meas tran out_neg find v(out) at=7161.46n
meas tran out_off find v(out) at=10406.67n
meas tran delay_rise trig v(clk) val=$&half rise=1 td=2604.17n targ v(out) val=$&half rise=1 td=2604.17n
meas tran delay_fall trig v(clk) val=$&half rise=1 td=5208.33n targ v(out) val=$&half fall=1 td=5208.33n
meas tran current_on avg i(vdd) from=2604.17n to=5208.33n
meas tran current_off avg i(vdd) from=8812.50n to=10416.67n
let resolve_pos = out_pos gt half
let resolve_neg = out_neg lt half
let delay_ns = max(delay_rise, delay_fall)*1e9
let supply_ua = -current_on*1e6
let pd_ua = -current_off*1e6
let pd_out_v = out_off
print resolve_pos resolve_neg delay_ns supply_ua pd_ua pd_out_v
.endc
.end
