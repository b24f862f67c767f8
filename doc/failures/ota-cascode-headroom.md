# OTA cascodes in triode

## What failed

The first linear stage had a DC loop gain of only 30 dB into 22 ohm (loop_gain bench, typ, schematic). At that gain the static error alone would use most of the 50 mV tracking budget.

## Cause

The output branch has about 0.76 V between vdd and gp, because gp sits one output-PMOS gate voltage below vdd at 2.5 mA of class-AB current. The same holds between gn and vss. The cascode gate bias came from a long-channel diode and was about 1 V too far from the rail, so the PMOS and NMOS cascodes ran with 20 to 30 mV across them and gave no output resistance.

## Fix

- The cascode bias diodes were resized so that each current source keeps about 0.27 V (PMOS) and 0.3 V (NMOS).
- The cascodes were made wide (120 um PMOS, 60 um NMOS) so that their saturation voltage is 0.13 V.
- The left branch got a copy of the class-AB pair, biased from its own small translinear stacks, in place of a resistor, so both branches carry the same drop at every supply.

The loop gain at typ rose to 50 dB into 22 ohm and 69 dB into 220 ohm.
