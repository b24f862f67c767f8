# Phase margin lost when the output PMOS was halved

## What failed

The 1-dB bandwidth into 22 ohm was 10.5 MHz at slow_hot. Into 22 ohm the output stage has a gain below 1, so the gate capacitance of the 2.4 mm output PMOS set the crossover. We halved the PMOS to 6 um fingers (1.2 mm) at the same idle current and left the Miller capacitors at 10 um square. The bandwidth at slow_hot rose to 16.3 MHz, but the phase margin at 220 ohm fell to 48.9 degrees at fast_hot, under the 50 degree limit.

Both figures are from the closed_loop and loop_gain decks that `signoff sim` writes, rerun by hand with the trial netlists (schematic).

## Cause

Into 220 ohm the stage gain is near 10, and the gate node is set by the Miller capacitors and the gate capacitance together. With half the gate capacitance the 220 ohm crossover moved from 77 to 86 MHz at fast_hot. There the pole of 220 ohm and 20 pF and the OTA's own poles cost more phase.

## Fix

The Miller capacitors grew from 10 to 13 um square (0.15 to 0.25 pF). Into 22 ohm they weigh little against the gate, so most of the bandwidth stays. The loop_gain and closed_loop benches now give 14.3 MHz at slow_hot and at least 58 degrees at 220 ohm at every corner (schematic).
