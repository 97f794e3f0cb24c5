level shifters between the 1.2 V logic and the 3.3 V core

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcm cm 0 1.5

* LOGIC DRIVE
* A 2 MHz square wave with 100 ps edges stands in for a controller bridge output.
vdata data_source 0 pulse(0 {vddl} 50n 100p 100p 250n 500n)
rdata data_source data 100
xinv_first inb data vddl 0 sg13g2_inv_1
xinv_second in inb vddl 0 sg13g2_inv_1

* UP-SHIFTER INTO TWO SWITCH GATES
xup vdd 0 in inb out outb level_up
xload_first cm cm_first out outb vdd 0 tgate_wide
xload_second cm cm_second out outb vdd 0 tgate_wide
cwire_out out 0 10f
cwire_outb outb 0 10f

* DOWN-SHIFTER INTO A KIT INVERTER
xdown vddl 0 out back level_down
xinv_load back_b back vddl 0 sg13g2_inv_1

.control
tran 20p 1100n
meas tran up_rise when v(out)={vdd/2} rise=2
meas tran in_rise when v(in)={vddl/2} rise=2
meas tran up_fall when v(out)={vdd/2} fall=2
meas tran in_fall when v(in)={vddl/2} fall=2
meas tran down_fall when v(back)={vddl/2} fall=2
meas tran down_rise when v(back)={vddl/2} rise=2
meas tran current_toggle avg i(vdd) from=250n to=750n
meas tran current_idle avg i(vdd) from=700n to=790n
let up_rise_ns = (up_rise - in_rise)*1e9
let up_fall_ns = (up_fall - in_fall)*1e9
let down_fall_ns = (down_fall - up_rise)*1e9
let down_rise_ns = (down_rise - up_fall)*1e9
let up_supply_ua = -current_toggle*1e6
let up_idle_na = -current_idle*1e9
print up_rise_ns up_fall_ns down_rise_ns down_fall_ns up_supply_ua up_idle_na
.endc
.end
