# Systematic offset of the drain amplifiers

## What failed

With the loops stable, a DC sweep at slow_cold gave dn 10 to 15 mV above out and dp up to 8 mV from it, the same sign in every sample. At out = 0.25 V the output NMOS is close to triode at the lower trip point, and 15 mV there moves the NMOS ratio by several percent.

## Cause

In each amplifier one of the two output mirrors has its drain far from its diode's. The NMOS-replica amplifier drives the PMOS pass gate near 2.1 V, while its NMOS mirror diode sits at 0.8 V. The difference in Vds unbalances the mirror by about 14% at L = 0.9 um, which needs an input offset to cancel.

## Fix

That mirror is cascoded in each amplifier, with the cascode gate two diode drops from its rail, so that the mirror output sits at its diode's voltage. Both drains now follow out within 3.3 mV at the trip points at slow_cold and fast_hot. L = 1.8 um on the mirrors alone halved the offset but lowered their poles.
