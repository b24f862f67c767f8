# Class-AB idle current above its budget and spread by mismatch

The idle current of the output devices XMPO and XMNO is set by the translinear stacks in output_stage. The linear_dc bench reads it at out = 1.25 V with no load current.

## What failed

Without mismatch the idle current reads 3.29 mA (XMPO) and 3.20 mA (XMNO) at typ, against the class_ab_idle row of 2.2 to 2.75 mA. Over the five corners it runs from 2.18 mA (slow_hot) to 5.70 mA (fast_cold), `signoff sim signoff/hilotrack.toml linear_dc --samples 0`. The 20 mismatch samples at typ spread from 2.40 to 4.12 mA with a sigma of 0.48 mA, 15% of the mean. All runs are on the schematic.

## Cause

The stacks carry 20 uA and the idle current comes out at 165 times that, not the 125 of the device ratio. For the spread we moved one device at a time in a copy of the typ deck by 1 mV of threshold and by 3 nm of channel length. The terms, weighted by each device's mismatch, add to 0.49 mA sigma. The largest:

| Device | Sigma of the idle current (mA) |
|---|---|
| ota XMNB1 (sink reference, 4/0.9 um) | 0.36 |
| ota XM2, XM1 (input pair) | 0.14, 0.13 |
| ota XMPB1 (current into the sink reference) | 0.14 |
| output_stage XMSA, XMFN, XMSB | 0.10, 0.08, 0.07 |

Each folded branch of the OTA carries its sink current less half the tail, 375 uA less 330 uA, so one percent on the sinks moves that 47 uA by 8%. The summing mirror copies the left branch into the output branch, whose floating class-AB pair sets the idle current together with the stacks. A 1 mV threshold shift moves the idle current by 0.10 mA on XMN1 and by less than 0.013 mA on XMN2.

## Fix

Not made yet, because ota and output_stage are being resized for bandwidth. The stack current wants 125/165 of its value (about 15 uA) for 2.5 mA at typ. The spread wants a sink reference of several times the area at the same current density, or a branch current that is a larger share of the sink current.
