# Forced pulse beyond 60 ns at the high supply

The forced pulse of switch_driver is timed by a 5 uA copy of ibias charging XCpulse (about 0.13 pF) until the inverter Xpd1 trips near vdd/2. At typ the ramp takes about 46 ns of the 50 ns pulse, and the gates around it the rest.

## What failed

The five locked corners pair the low supply with wcs passives and the high supply with bcs passives. At the other pairings inside the supply range the hold bench (schematic) gave these pulse widths against the 40 to 60 ns row:

| MOS, supply, temperature, passives | pulse_ns | Run |
|---|---|---|
| ss, 3.6 V, 85 C, wcs | 60.50 | `signoff sim signoff/hilotrack.toml hold --corner slow_hot --at vdd=3.6` |
| ff, 3.6 V, 85 C, wcs | 60.36 | `make crossed-corners` (runs/crossed_corners.txt) |
| ss, 3.6 V, -40 C, wcs | 58.47 | `make crossed-corners` |
| ff, 3.0 V, -40 C, bcs | 40.68 | `make crossed-corners` |

## Cause

The ramp ends at a threshold that follows vdd while its current does not, so the pulse grows by 18% from 3.0 to 3.6 V (slow_cold, 49.5 against 58.5 ns). The MIM capacitance moves it by 9% each way (typ with wcs and bcs passives, 54.8 and 45.6 ns). At the locked corners the two cancel, and at the crossings they add.

The hold bench feeds ibias from an ideal 20 uA source. In the chip ibias comes from bias, whose currents move with 1/R (17.7 uA with wcs and 22.4 uA with bcs passives at typ, startup bench in runs/crossed_corners.txt). A scratch copy of the hold deck with the bias block in place of the source read 56.4 ns at slow_hot, 64.9 ns at ss, 3.6 V, 85 C, wcs and 38.6 ns at ff, 3.0 V, -40 C, bcs (schematic).

## Fix

None yet. We weighed these changes by estimate and simulated none of them. A ramp charged from vdd through rppd, as in the hold timer, would lose the supply but gain R, and R and C move together at every kit corner, so RC spans 0.81 to 1.21 times. With the gate delays added that is about 41 to 60 ns at the locked corners already. A threshold free of the supply would have to be a V_GS, which moves with temperature and process by more than the supply moves vdd/2, or an I R product, which gives RC again. The 40 to 60 ns window is as wide as the spread of any timing built from rppd and cap_cmim, so it needs a trimmed capacitor or a voltage reference.

The rows forced_pulse_high_supply (slow_hot at 3.6 V) and forced_pulse_low_supply (fast_cold at 3.0 V) keep the supply pairings in CI. The first misses and is listed in signoff/pending, as is the ff, wcs, 3.6 V case, which no row can express.
