# Comparator adding its own hysteresis

## What failed

At typ, without mismatch, the hysteresis bench read 10.8 mA while the designed 2 N I_h was 7.8 mA. The comparator was adding about 40% of the band on its own, against a plan of under 10%.

## Cause

Two faults added up. The I_h fingers had been sized for 2 uA per um from a 20 uA reference, so I_h was 20 uA instead of 28 uA. The cross-coupled load was 1.1 times the diode load, which gave about 6 mV of hysteresis at each trip point, or 2.4 mA of band.

## Fix

The cross-coupled pair is now the same size as the diodes, and the fingers give 2.7 uA a unit (27 uA at mid-code). The band reads 11.2 mA at typ within a few percent, and the comparator's own share is about 0.5 mA.
