# Hysteresis band spread by the comparator load

## What failed

The first 20-sample mismatch run of the hysteresis bench at slow_cold gave a band from 8.5 to 13.3 mA, with a sigma of 1.31 mA (11.7%). All 20 samples passed, but with no margin, and the plan allows 5.8%.

## Cause

We first suspected the 1:200 replica of the NMOS output device (one 3 um finger). Making it four times larger left the sigma unchanged. Making the comparator's input pair four times wider and its cross-coupled loads four times longer brought the sigma to 0.25 mA. A mismatch between a diode load and its cross-coupled twin moves one trip point of the comparator and not the other, so it changes the width of the band as well as its centre.

## Fix

The loads run at L = 3.6 um and the input pair at 80/0.9 um. The band at slow_cold is now 10.0 to 11.4 mA over 20 samples, with a sigma of 0.32 mA (2.9%).
