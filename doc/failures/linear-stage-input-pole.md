# Phase margin lost to the divider and the OTA input

## What failed

With the Miller capacitors reduced to raise the bandwidth, the phase margin at 220 ohm fell to 44 degrees at typ (loop_gain bench, schematic), under the 50 degree limit.

## Cause

The feedback divider is 8 kohm over 8 kohm, so fb sees 4 kohm. The input transistor of the OTA (160/0.45 um) and the wire load put about 0.3 pF on fb, which makes a pole near 130 MHz. At the 70 MHz crossover of the 220 ohm loop it costs almost 30 degrees.

## Fix

A cap_cmim from out to fb cancels the pole, because the divider then has the same ratio at high frequency as at DC. The first value (0.38 pF) overcompensated. It lowered the closed-loop gain above 20 MHz and took 2 MHz off the 1-dB bandwidth. It was then set to 0.18 pF (11 um square), which gave 70 degrees at 220 ohm and a 1-dB bandwidth of 15 MHz at typ.

With the input pair at 320/0.9 um (linear-stage-offset-mismatch.md) the pole on fb came back, and XCFF is now 16 um square (0.38 pF). With only the input pair and the sinks resized, the margin at 220 ohm at fast_hot on the schematic read 63.2 degrees with 11 um, 75.9 with 14 um and 83.2 with 16 um, from the loop_gain deck that `signoff sim` writes, rerun by hand with the trial netlists. The 1-dB bandwidth at every corner is in linear-stage-offset-mismatch.md.
