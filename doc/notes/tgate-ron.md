# Transmission gate sizes and on-resistance

Three sizes of the same CMOS transmission gate serve here. Each has its NMOS gate on `en`, its PMOS gate on `enb`, and its bulks on `vss` and `vdd`. The PMOS is about three times wider than the NMOS because it carries the upper half of the signal range alone at slow, where the NMOS has little overdrive above 1.8 V.

| Cell | NMOS W/L (um) | PMOS W/L (um) | Use |
|---|---|---|---|
| tgate | 1/0.45 | 3/0.4 | capacitor branch switches, 0.2 to 1.4 pF |
| tgate_node | 0.5/0.45 | 1.6/0.4 | accumulator node, least channel charge on the 3.2 pF node |
| tgate_wide | 8/0.45 (ng 2) | 20/0.4 (ng 4) | integrator resets and input select |

## On-resistance at slow

R_on is taken at the slow corner (ss, 3.0 V, -40 C) with 10 mV across the gate.

| Cell | 1.0 V | 1.5 V | 2.0 V | Worst, 0.8 to 2.2 V |
|---|---|---|---|---|
| tgate | 1.99 kOhm | 2.75 kOhm | 3.30 kOhm | 3.30 kOhm at 2.0 V |
| tgate_node | 4.14 kOhm | 5.63 kOhm | 5.97 kOhm | 5.97 kOhm at 2.0 V |
| tgate_wide | 0.24 kOhm | 0.37 kOhm | 0.51 kOhm | 0.51 kOhm at 2.0 V |

At tt the worst values are 2.5, 4.8 and 0.38 kOhm, and at fast (ff, 3.6 V, 125 C) they are 2.5, 5.0 and 0.31 kOhm.

## Settling

- A 1.4 pF branch charged through two tgate switches in series has a time constant of 9.2 ns at slow, so it reaches 0.01% in about 85 ns and leaves most of the 500 ns to the OTA.
- Charge sharing between the 3.2 pF node and 1.6 pF through tgate_node and tgate in series (9.3 kOhm into 1.07 pF) has a time constant of 10 ns, so 0.01% takes about 92 ns of the 8-tick (579 ns) transfer slot.
- tgate_wide adds at most 0.51 kOhm to the 1 kOhm source, so the input select into 0.5 pF settles with a time constant of 0.75 ns.

The figures come from the tgate testbench (benches/tgate.sp) on the schematic netlists at the tt, slow and fast corners.
