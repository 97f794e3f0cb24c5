# Loop layout: DRC and LVS failures with the kit's generators

The loop core is drawn by Magic's device generators for sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim, and wired by the script. The OTA was drawn and checked alone first, then the capacitor array alone, then the whole cell. The failures below were met on the way, each in `signoff run` with `--only drc,lvs` on a test configuration of the cell.

## Failures and fixes

| Check | What failed | Cause | Fix |
|---|---|---|---|
| lvs | the rppd of each OTA was no device | Magic writes no EXTBlock (111/0) | the script adds EXTBlock over each rppd's SalBlock after writing the GDS |
| lvs | "the schematic holds ideal elements" (C10 to C13 of both OTAs, the cw_ capacitors of the loop) | the wire estimates of the schematics | the drawn loop is compared with copies of its schematics without them |
| drc | pSD.i, pSD.i1, pSD.j, pSD.j1 (17 and 8 places) | gate contacts on the upper end only (botc 0) leave the guard ring's implant too near the lower gate ends | gate contacts at both ends |
| drc | M2.b (37 places) | with conn_gates 1 and botc 1 the lower gate bar runs 0.1 um from the source and drain strips | fingers are wired one by one, each gate on its own stub |
| drc | M2.d (112 places) | the generator's metal2 gate pads of 0.4 um and 0.45 um fingers are under 0.144 um2, as is the metal2 of a stacked via | each gate pad is lengthened away from its finger, and a stacked via gets a 0.4 um square of metal2 |
| drc | V1.a (2 places) | a second via1 was drawn on the rppd's own contact | the rppd ends are taken on the generator's metal2 |
| drc | M5.d, M5.b, Pin.f_M5 (one spine each) | spines were cut at the lowest track of the top channel, below the other tracks of that channel | spines run to above the highest track |

The generator's w is the width of one finger, so a schematic device of w=20u in four fingers is drawn as w 5 nf 4. cap_cmim is limited to 30 um sides, and the 40 um compensation capacitor of ota_int2 is drawn by raising wmax and lmax for that one device.

## Result

With the present script, `signoff run signoff/loop.toml --only drc,lvs,pex,faults` passes: no DRC error, the layout matches the schematic, 7799 fF of wiring is extracted, and the planted fault (a G unit left unconnected) fails lvs.
