# Bias reference spread over the corners

## What failed

The first sum of the two legs gave the following ib_ota current (operating point, five diode loads).

| Corner | Current (uA) |
|---|---|
| typ | 21.5 |
| slow_cold | 19.4 |
| slow_hot | 20.1 |
| fast_cold | 23.2 |
| fast_hot | 24.3 |

The current rose 4 to 5% from -40 to 85 C within each process corner, and fast_hot read 1.26 times slow_cold. That is outside a band of 10% around the design value.

## Cause

We split the typ current by changing one corner setting at a time. The rppd corners alone moved it by -11% (wcs) and +14% (bcs). The MOS corners moved it the other way by only 5% (ss up, ff down), because a higher threshold raises the V_GS/R share. The supply moved it by less than 1% between 3.0 and 3.6 V. The beta-multiplier share follows 1/R with no threshold term, and in the first sum it was about 30% of the total, which also left the positive temperature slope.

## Fix

- XMN3 went from 10 um to 40 um, so it runs at gm/ID 17 in weak inversion. Its V_GS is lower, so a threshold shift is a larger part of it, and its slope over temperature is steeper.
- The PTAT share (XMN5, a copy of XMN1) was set so that the sum is flat over temperature, about 6 uA of PTAT against 13 uA through R2.
- R1 and R2 were both made longer (59 um and 188 um) to bring typ to about 20 uA.

The sum is now within 2% from -40 to 85 C at typ. The startup bench reads the following ib_ota current.

| Corner | Current (uA) | Against 20 uA |
|---|---|---|
| typ | 19.79 | -1.1% |
| slow_cold | 18.53 | -7.4% |
| slow_hot | 18.20 | -9.0% |
| fast_cold | 21.68 | +8.4% |
| fast_hot | 21.46 | +7.3% |

The spread left comes from the resistor corners, because every current here is a voltage over an rppd. slow_hot has only 1% of margin. Mismatch has not been run.
