# Drain amplifier loops oscillating

## What failed

The first cut of the drain amplifiers had a 0.3 pF Miller capacitor from each pass gate to its drain. The hysteresis bench at slow_cold (schematic) failed with "cmp not at its level at a window edge", and its run took 110 s against 7 s once fixed. dp and dn rang between 0.8 and 2.0 V after the lower trip point. A loop-gain run with each amplifier input broken by 1 GH and driven through 1 F gave a phase margin from -72 to 67 degrees over load currents of -30 to +30 mA and env 0.125 to 1.125 V, with crossovers from 17 to 135 MHz.

## Cause

The amplifier's own mirror poles sit near 160 to 230 MHz, and the crossover of up to 135 MHz sat on top of them. The pass device's gm falls to about 0.2 mS where the class-AB stage holds its device near its minimum current, which also put the Miller zero (gm/C) near 100 MHz in the right half plane.

## Fix

1 pF with a 10 kohm resistor in series, which moves the zero into the left half plane for any pass gm above 0.1 mS. On the final circuit the same loop-gain run gives 70 degrees or more at every corner, level and load current, with crossovers from 3 to 165 MHz, and the copy loop from R1 to R2, broken at the gate of its common-gate device, 63 degrees or more.
