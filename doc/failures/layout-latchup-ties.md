# PMOS too far from an n-well tie

## What failed

The first drawn comparator failed DRC on LU.a at four places: parts of the input pair and of the I_h array lay more than 20 um from an n-well tie.

## Cause

The n-well of the PMOS group was about 60 um wide and 60 um tall and had ties only in its guard ring, so the middle of the group was out of reach of the ring.

## Fix

Every row inside an n-well now has a tie bar at each end, on the well's net, besides the guard ring. The output arrays have a tie strip under the source bus of every row. DRC then passed on all four cells.
