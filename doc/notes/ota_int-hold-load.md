# ota_int: one cell could not serve both integrators

## Failure

The first cut used one OTA (about 32 uA, Cc 1.4 pF, nulling resistor about 8 kOhm) in both integrators. The integrator part of the stability bench at tt gave 77.8 degrees for integrator 1 but only 36.3 degrees for integrator 2. The worst phase was the hold of integrator 2, where the OTA drives 8.4 pF of branches at unity feedback. The output pole (gm of M6 over the load) then sat below the unity-gain frequency of about 4 MHz.

## Cause

The two loads differ by about a factor of eight. A cell sized for the 8.4 pF hold needs a larger output stage, a larger Cc and a nulling zero near the load pole. That cell was tried in both places (30 uA output stage, Cc 2.4 pF, about 13 kOhm). It met the margin, but in integrator 1 the nulling zero sits below the output pole of the light load and leaves a slow doublet. A 0.6 V step then settled to 0.01% in 740 to 790 ns over the three corners, against about 700 ns.

## Fix

Integrator 2 gets its own cell, ota_int2, with the same topology and the heavier sizing (about 42 uA). Integrator 1 keeps ota_int (about 32 uA). Together they draw 74 uA, close to the 75 uA planned for the two OTAs. With this split the worst margin is 70.8 degrees for integrator 1 and 65.0 degrees for integrator 2 (both at fast). The worst 0.01% settling times are 338 ns for integrator 1 and 657 ns for integrator 2 (slow).

The runs were the stability and ota_int benches (`signoff sim signoff/autoscip.toml stability --corner tt`, and slow and fast), plus a scan of the sizings that is not kept.
