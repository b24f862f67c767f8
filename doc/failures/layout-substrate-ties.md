# NMOS too far from a substrate tie

## What failed

The drawn OTA broke LU.b at two places, (34.76, 23.18) and (42.9, 23.18) um: the middle of the cascode NMOS row (XMNC1 and XMNC2) lay more than 20 um from any substrate tie. signoff's DRC passed it.

## Cause

The row is 15 um wide, centred in a 74 um group, and lies between the bias row and the sink row, so its ends were about 30 um from the ring at each side and its middle over 20 um from the ring above and below. NMOS rows had no ties of their own. The kit's main deck flags a diffusion shape only when the whole shape lies beyond 20 um of a substrate tie, and the top and bottom of each strip lay within reach.

## Fix

The row has a substrate tie at each end. layout/latchup.py, run by `make layout`, measures each part of every NMOS diffusion to a substrate tie, and finds nothing in the four cells. With the ties removed (tests/faults/ota_cascode_row_ties.patch) it finds the two parts above.
