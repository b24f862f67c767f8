# Replica drains off out at both ends of the output range

## What failed

A DC sweep of bias, ota, output_stage and replica_sense at slow_cold (extracted core of commit 9fba253) showed the replica drains leaving out at both ends of the range. At out = 0.25 V the PMOS diode of the old replica_sense was starved (its gate at vss) and dp sat 0.56 to 0.73 V above out. At out = 2.25 V the NMOS diode's gate was pinned at vdd and dn sat 0.38 to 0.45 V below out. The lower trip point moved from -5.54 mA at out = 1.25 V to -6.10 mA at 2.25 V, and at +50 mA the PMOS ratio fell to 0.75 there. The hysteresis bench and the model read the trip points at out = 1.25 V only, so neither showed it.

## Cause

Each drain was held by a cascode whose gate came from a diode with its source on out. A cascode over the range 0.25 to 2.25 V needs its gate a Vgs below out on the PMOS side and a Vgs above out on the NMOS side, about 1 V at slow_cold, and neither fits inside 0 to 3.0 V at the ends of the range.

## Fix

Each drain is now held by an amplifier around a pass device that is not a cascode: an NMOS from dp into the sense resistor and a PMOS from R1 into dn. The amplifiers have rail-to-rail inputs. The NMOS replica current is copied from R1 onto R2 by a common-gate pair at the top rail, where it has headroom. The hysteresis bench now also runs at env 0.125 and 1.125 V, and two rows hold each trip point within 3% of its value at 0.625 V at slow_cold. The model takes its trip points at the output level from those runs.

At out = 0.25 V the PMOS side follows up to about 45 mA of source current only. Above that the drop across the 1 kohm sense resistor reaches out (runs/replica_drains.txt).
