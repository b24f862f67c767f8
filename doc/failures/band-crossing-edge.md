# Hysteresis band at the edge of its window at one crossing

## What failed

At ss, 3.0 V, -40 C with bcs passives the hysteresis bench reads a band of 14.017 mA without mismatch, 0.017 mA above the 14.0 mA edge of the 25% window around 11.2 mA (runs/crossed_corners.txt, `make crossed-corners` on the extracted core of commit 89112bc). Before the phase-margin fix the same crossing read 13.987 mA. The locked row, 20 mismatch samples at slow_cold with wcs passives, still passes 20 of 20.

## Cause

The band rises with fast MOS and with bcs passives, because I_h is copied from a reference set by rppd and its drawn unit differs from that of the I_h fingers (finding H4). The phase-margin fix raised every band by 0.1 to 0.3% (runs/hysteresis_corners.txt: 11.698 to 11.730 mA at typ, 12.985 to 13.008 mA at fast_cold), which took this crossing over the edge. We have not traced how the class-AB idle current reaches the band.

## Fix

The hysteresis bench now ramps at 1 mA/us through the trip points, against 2 mA/us before, and the comparator's delay then widened the band by 1.2 to 1.7% at the old slope. The crossing read 13.948 mA after that, 0.05 mA inside the edge.

The I_h reference is now drawn from the I_h unit, and the comparator's share of the bias mirror centres the band between slow_hot and fast_cold (doc/failures/band-reference-unit.md). The crossing now reads 13.06 mA, and the band spans 9.49 to 13.06 mA over the seven crossings (runs/crossed_corners.txt).
