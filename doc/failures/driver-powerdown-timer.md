# Power-down timer spread with rhigh

The power-down timer of switch_driver bounds how long active stays high after en falls. It runs from vdd alone because ibias can already be gone. While en is high an NMOS holds a capacitor at vss. When en falls, a PMOS connects a resistor from vdd and the capacitor charges until a long-channel inverter trips.

## What failed

The first cut used rhigh (l = 500 um) and 7.4 pF. With the zero-current detection disabled, active fell 4.4 us after en at fast_hot, and had not fallen 10.5 us after en at slow_cold. The timer must not end before the inductor can empty (4.4 us for 45 mA at 22 ohm), and it must end by 8 us.

## Cause

rhigh rises by about 45% from 27 C to -40 C, on top of its process spread. Together with the inverter threshold this more than doubled the time from fast_hot to slow_cold.

## Fix

The resistor is now rppd (w = 0.5 um, l = 1355 um, about 0.7 Mohm) with 15 pF. Results with the zero-current detection disabled:

| Corner | Timer (us) |
|---|---|
| typ | 6.35 |
| slow_cold | 7.42 |
| slow_hot | 8.00 |
| fast_cold | 4.84 |
| fast_hot | 5.28 |

The 15 pF capacitor is 100 um on a side. A smaller capacitor with a longer resistor is possible if area becomes tight.
