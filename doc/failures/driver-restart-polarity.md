# Hold timer held in reset

The hold timer of switch_driver charges 4 pF through rppd from vdd and is compared with half of vdd. Every edge of the driver state gives a short pulse (an XOR of the state and a delayed copy) that discharges the ramp through an NMOS.

## What failed

In the first run the ramp stayed at 0 V and no forced pulse appeared in 3 us with cmp held high.

## Cause

The XOR output was named and used as an active-low signal and passed through a single inverter, so the reset NMOS was on except during each edge.

## Fix

The XOR output now drives the reset NMOS through two inverters, the second sized for the 20 um reset device. The first run after the change gave forced pulses spaced 870 ns at typ, with the timer restarted at both edges of each pulse.

The XOR and the first inverter were later merged into one AOI22 that forms the XNOR of the state and its delayed copy, low during the pulse, so a single inverter sized for the reset device follows it. t_hold moved by 0.3 ns or less at every corner.
