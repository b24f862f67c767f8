# Band rising at the fast and cold corners

## What failed

runs/hysteresis_corners.txt read a band of 12.99 mA at fast_cold (+15.9% against 11.2 mA) and 12.53 mA at fast_hot, on the extracted core of commit 9fba253. The plan allows 10%.

## Cause

Two causes add up.

- The I_h fingers were drawn as 1.4 um units and their reference as 5 um fingers. An operating point of ten 1.4 um fingers against a 5 um reference at 20 uA gives a ratio of 1.457 to 1.504 against the drawn 1.4, 4.1% above at slow_hot and 7.5% above at fast_cold. The extracted band sat 4.2 to 7.5% above 2 N I_h of the schematic at the same five corners, so the narrow-width effect accounts for nearly all of the extra rise.
- I_h follows the bias current, which is a voltage over rppd. The resistor corners move it by -8% (slow_hot) to +10% (fast_cold), which alone leaves about 9% each way once the band is centred.

## Fix

The reference is now seven 1.4 um units, drawn in the rows of the I_h fingers. The ratio is then 1.436 to 1.441 against the drawn 10/7, the same within 0.4% at every corner. With 10/7 the band read 12.59 mA at fast_cold on the schematic (+12.4%), so the comparator's share of the bias mirror (XMNO4) went from 20 to 19.3 um, which centres the band between slow_hot and fast_cold. The band_corners row of signoff/hilotrack_core.toml holds it within 10% at the five corners on the drawn core.
