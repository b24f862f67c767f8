# Bias start-up left half on

## What failed

In the first operating point at typ, the start-up node (kick) sat at 0.59 V with the core running, while the beta multiplier's NMOS gate (ngate) was at 0.69 V. The injecting device (XMSI) was held off by only 0.1 V of gate-source voltage, so any drop of ngate or any offset in the clamp would have let it feed current into the core during normal operation.

## Cause

The clamp XMSK (10/1 um) shares the gate voltage of XMN1 and could sink only about 5 uA at that bias, which is about the current of the 520 kohm start-up resistor. It ran in saturation and did not pull kick low.

## Fix

We made XMSK four times wider (40/1 um, ng=4), so that it sinks about four times the resistor current at the core's gate voltage. kick now sits at 17 to 21 mV at every corner and XMSI sees about -0.66 V of gate-source voltage. The start-up still releases within 0.14 us of active rising at the slowest corner.
