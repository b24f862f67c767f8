# Forced pulse beyond 60 ns at the high supply

The forced pulse of switch_driver is timed by a ramp that charges XCpulse (0.5 pF) from vdd through XRpulse (104 kohm of rppd). A comparator ends the pulse when the ramp reaches vdd/2 from its own rppd divider, so the supply and the reference current drop out and the RC product sets the width. The gates and the dead time that follow the comparator add 3 to 5 ns. The hold testbench takes ibias from the bias block, as the whole circuit does.

## What failed

The first circuit charged a 0.13 pF MIM capacitor with 5 uA from ibias up to the threshold of an inverter, near vdd/2. With an ideal 20 uA source in the hold testbench it gave 60.50 ns at slow_hot with 3.6 V, and 60.36 ns at ff, 3.6 V, 85 C with wcs passives (runs/crossed_corners.txt), against the 40 to 60 ns row. With the bias block in the testbench the same circuit read as follows (schematic).

| MOS, supply, temperature, passives | pulse_ns | Run |
|---|---|---|
| ss, 3.6 V, 85 C, wcs | 64.88 | `signoff sim signoff/hilotrack.toml hold --corner slow_hot --at vdd=3.6` |
| ff, 3.0 V, -40 C, bcs | 38.59 | `signoff sim signoff/hilotrack.toml hold --corner fast_cold --at vdd=3.0` |
| ff, 3.6 V, 85 C, wcs | 70.90 | scratch copy of the hold deck |
| typ, slow_cold, slow_hot, fast_cold, fast_hot | 50.70, 53.01, 56.42, 45.12, 47.19 | scratch copy of the hold deck |

## Cause

The width was C V/I, with V near vdd/2 and I a copy of ibias. Every bias current is a voltage over an rppd, and the V_GS of the CTAT leg falls with its own current, so ibias goes about as R^-1.2 (19.8 uA at typ, 17.7 uA with wcs and 22.4 uA with bcs passives, startup bench). The width therefore went as C R^1.2 vdd. From the kit's corners (rppd 234, 260 and 286 ohm/sq, cap_cmim 0.9 to 1.1 times) and the supply, that spans 0.72 to 1.35 times its typ value, about 1.9:1 in a window of 1.5:1. The locked corners pair the low supply with wcs passives, where the terms cancel, and the crossings add them.

We estimated the schemes from the kit's corner values before simulating them.

| Scheme | Width goes as | Spread against typ |
|---|---|---|
| ibias copy into C up to vdd/2 (first circuit) | C R^1.2 vdd | 0.72 to 1.35 |
| ramp from vdd through rppd up to a fraction of vdd | R C | 0.81 to 1.21, and 0.80 to 1.22 with the 170 ppm/K of rppd |
| ibias copy into C up to ibias times rppd | R C | the same, because the reference drops out |
| rhigh against rppd, so that the sheet resistances partly cancel | R_ppd^2 C / R_high | 0.97 to 1.07 at the kit's corners |

The last scheme was rejected, because resistors_stat.lib draws the rhigh and rppd sheet resistances independently, so the cancellation holds only at the corners. The RC product alone spans 1.53:1 from -40 C with bcs to 85 C with wcs, which is more than the window. The gates and dead time after the ramp add 3.1 ns at fast_cold and 5.3 ns at slow_hot (scratch split of the hold deck). A width from rppd and cap_cmim therefore needs two more terms. One must shorten the pulse where the gates are slow. The other is a share of capacitance that does not follow the MIM corner. The gate oxide of the 3.3 V devices moves by 4% with the MOS corner (toxo 0.96 to 1.04), against 10% for the MIM.

## Fix

Three attempts were made. The first two were recorded as misses.

| Attempt | Circuit | Result | Run |
|---|---|---|---|
| 1 | ramp from vdd through rppd into 0.5 pF, inverter as threshold | No RC value fits all eight cases. The best of fourteen inverter sizes leaves a spread 6% wider than the window (38.8 ns at fast_cold and 61.8 ns at slow_hot with the RC centred), because the inverter's threshold rises with temperature | scratch deck of the pulse circuit, with the gate delays of the hold deck added at each corner |
| 2 | the same ramp (97 kohm) with a 32:1 comparator against the hold timer's threshold | 54.52 ns at slow_hot 3.6 V, 38.20 ns at fast_cold 3.0 V (missed), 54.99 ns at ff, 3.6 V, 85 C, wcs, 45.84 ns at typ | `signoff sim signoff/hilotrack.toml hold --corner slow_hot --at vdd=3.6`, the same with `--corner fast_cold --at vdd=3.0` and `--corner typ`, and `signoff sim runs/crossed_corners.toml hold --corner fast_passives_wcs_hot --at vdd=3.6 --samples 0` |
| 3 | own divider for the comparator, 104 kohm | every row met, and the ff, 3.6 V, 85 C, wcs crossing, tables below | below |

Attempt 2 missed for two reasons. The hold timer's threshold dips by 60 mV when its ramp is reset at the start of every forced pulse, and the pair drawn as eight fingers trips 2.7 ns earlier than the single finger of the scratch deck. The comparator now has its own divider, and the scratch deck uses the same fingers.

The circuit of attempt 3 has these parts:

- XRpulse (rppd, 0.5 um by 202 um) charges XCpulse from vdd through XMpon while the forced state lasts.
- XRptop and XRpbot (rppd, 390 um each) give vdd/2 with a 0.15 pF kickback filter, 8 uA.
- The comparator is an NMOS pair with a 20 uA tail from nbias and a PMOS mirror. The ramp side XMpinr is 64 um by 1 um in eight fingers, the threshold side 2 um by 1 um. The 32:1 pair trips before the ramp reaches vdd/2, by its V_GS difference. That difference grows at the slow corner and with temperature, where the gates and the dead time that follow are slowest.
- The gate of XMpinr is about a fifth of the ramp capacitance. It follows the oxide rather than the MIM corner, which narrows the spread of the RC product.

The hold testbench reads as follows (schematic, `signoff sim -j 2 signoff/hilotrack.toml hold --corner typ,slow_cold,slow_hot,fast_cold,fast_hot`). The two transitions of the dead time are given as the shorter and the longer.

| Corner | Supply (V) | pulse_ns | thold_ns | Dead time (ns) | delay_ns |
|---|---|---|---|---|---|
| typ | 3.3 | 49.07 | 822.5 | 4.12, 4.31 | 5.87 |
| slow_cold | 3.0 | 57.56 | 982.6 | 4.86, 4.91 | 6.70 |
| slow_hot | 3.0 | 56.50 | 1006.0 | 5.13, 5.62 | 7.51 |
| fast_cold | 3.6 | 41.71 | 660.6 | 3.29, 3.33 | 4.62 |
| fast_hot | 3.6 | 41.43 | 676.3 | 3.50, 3.74 | 5.18 |
| slow_hot | 3.6 | 58.30 | 1003.0 | 4.84, 5.27 | 6.93 |
| fast_cold | 3.0 | 40.92 | 662.3 | 3.45, 3.50 | 4.95 |
| slow_cold | 3.6 | 58.82 | 980.0 | 4.65, 4.67 | 6.29 |
| fast_hot | 3.0 | 40.26 | 678.3 | 3.74, 3.98 | 5.66 |

At the crossings of runs/crossed_corners.toml (schematic, `signoff sim runs/crossed_corners.toml hold --corner NAME --at vdd=SUPPLY --samples 0`):

| Crossing | pulse_ns | thold_ns | Dead time (ns) | delay_ns |
|---|---|---|---|---|
| fast_passives_wcs_hot (ff, 3.6 V, 85 C, wcs) | 58.95 | 1001.8 | 4.57, 4.99 | 6.29 |
| fast_passives_wcs_cold (ff, 3.6 V, -40 C, wcs) | 59.34 | 978.9 | 4.42, 4.43 | 5.74 |
| typ_passives_wcs at 3.6 V | 58.71 | 990.2 | 4.59, 4.83 | 6.25 |
| slow_passives_bcs_cold (ss, 3.0 V, -40 C, bcs) | 40.52 | 663.4 | 3.72, 3.74 | 5.55 |
| slow_passives_bcs_hot (ss, 3.0 V, 85 C, bcs) | 39.78, missed | 679.5 | 4.03, 4.29 | 6.38 |

t_hold moved by under 2 ns and the dead time and delay not at all against the first circuit. The dead_time testbench with the bias block gives 3.24 to 3.35 ns over 20 mismatch samples at fast_cold (`signoff sim signoff/hilotrack.toml dead_time --corner fast_cold`). The driver draws 26 uA more for the divider and the comparator (idd_ma at slow_hot, 3.6 V: 0.210 mA before, 0.236 mA after).

The tracking testbench at typ (`signoff sim signoff/hilotrack.toml tracking --corner typ`, extracted core with switch_driver and bias as schematics) reads f_sw 1.0 MHz, efficiency 54.9%, peak error 17.1 mV, buck share 69.3% and ripple 6.3 mV. On the 250 kHz envelope it reads f_sw 1.0 MHz and an error of 9.5 mV.

## Margins

The three forced-pulse rows and the ff, 3.6 V, 85 C, wcs crossing are met by at least 0.9 ns (40.92 ns at fast_cold with 3.0 V, 58.95 ns at the crossing). fast_hot at 3.0 V, which no row holds, is met by only 0.26 ns. Over every case run, the pulse spans 39.78 to 59.34 ns, which is 1.49:1 against the window's 1.5:1. So an rppd and cap_cmim timing with these gates has under 1% left to share between centring, mismatch and extraction, and slow MOS with bcs passives at 85 C stays 0.22 ns short. Mismatch has not been run on the hold testbench. A wider margin needs a capacitor that spreads less than the MIM, or a trim.

With the restart and forced-pulse logic rebuilt with fewer transistors, the pulse grew by 0.14 to 0.28 ns at every case, and ss, 3.0 V, 85 C with bcs passives now reads 40.06 ns (runs/crossed_corners.txt). The crossing is met by 0.06 ns, which is no margin for mismatch or extraction, so the remedy above still stands.
