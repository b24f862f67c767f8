# Phase margin read high by a single injection

## What failed

benches/loop_gain.sp broke the loop with one voltage source between fb and the OTA input and read T = -v(fb)/v(inn). Near the 80 MHz crossover at 220 ohm the divider with its feed-forward capacitor and the input pair's gate are both a few kilohms, so that reading is far off. The same extracted decks give, at 220 ohm:

| Corner | One voltage injection (deg) | Voltage and current injection (deg) | Peaking that T predicts (dB) | Closed-loop peaking (dB) |
|---|---|---|---|---|
| typ | 77.0 | 36.8 | 4.22 | 4.02 |
| slow_cold | 84.6 | 41.5 | 3.43 | 2.93 |
| slow_hot | 78.4 | 39.8 | 3.59 | 3.14 |
| fast_cold | 80.1 | 36.2 | 4.26 | 4.41 |
| fast_hot | 65.3 | 31.2 | 5.58 | 5.67 |

With the 20 pF alone the true margin was 15 to 25 degrees. At 22 ohm it was 68 to 76 degrees. These are from the extracted core of commit 6fd24e0, before the fix, `signoff sim signoff/hilotrack.toml loop_gain|closed_loop --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at rload=22,220 --samples 0` with the new bench. The predicted and measured peaks agree within 0.5 dB, and the single injection predicts no peak at all. The Miller capacitors of extracted-phase-margin.md had been set against the single-injection figure.

## Cause

The bench now injects a voltage and then a current at the same break and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2). Read this way, the output stage's pole was below crossover at light load. The 0.38 pF Miller capacitors were small against the 2.1 pF and 1.1 pF gates of the output devices, so they split the poles only weakly, and the 3.1 kohm zero resistors put a pole with the gate capacitance close to crossover.

## Attempts

Each attempt edited the Miller capacitors (Cc, each side), the zero resistors (Rz, rppd 1 um wide) or the stack copies in copies of the extracted decks above, and ran loop_gain at 22 and 220 ohm and closed_loop at 22 and 220 ohm at the five corners. The table gives the lowest margin over the five corners (fast_hot or slow_cold) and the 1-dB bandwidth at slow_hot, the lowest.

| Attempt | Change | Margin 220 ohm (deg) | Margin, no load (deg) | Bandwidth 22 ohm (MHz) |
|---|---|---|---|---|
| 1 | Cc 0.60 pF | 44.2 | 27.8 | 12.5 |
| 1 | Cc 0.94 pF | 55.1 | 31.1 | 8.8 |
| 1 | Cc 1.35 pF | 55.0 | 29.3 | 6.5 |
| 1 | Cff 0.73 pF, Cc 0.38 pF | 32.5 | 15.3 | 10.5 |
| 2 | Cc 0.60 pF, Rz 6 um in place of 12 um | 42.1 | 30.3 | 13.5 |
| 2 | Cc 0.79 pF, Rz 6 um | 51.2 | 41.5 | 11.1 |
| 2 | Cc 0.94 pF, Rz 6 um | 56.8 | 48.7 | 9.8 |
| 2 | Cc 0.94 pF, Rz 24 um | 24.5 | 2.6 | 7.7 |
| 3 | stack copies 1/182, Cc 0.79 pF, Rz 6 um | 55.0 | 48.9 | 14.5 |
| 3 | stack copies 1/182, Cc 0.86 pF, Rz 8 um | 60.5 | 53.8 | 12.9 |
| 3 | stack copies 1/182, Cc 1.01 pF, Rz 6 um | 63.3 | 59.1 | 11.8 |
| 3 | stack copies 1/136, Cc 0.86 pF, Rz 7 um | 57.7 | 50.5 | 11.9 |

Miller capacitance alone trades the 220 ohm margin against the 22 ohm bandwidth, and the unloaded margin stays near 30 degrees whatever its size (attempt 1). A larger feed-forward capacitor lowers 1/beta above its zero, which cut the bandwidth at slow_hot by a third, and lowered the margin at four of the five corners. The zero resistor has an optimum near 2 kohm (attempt 2): below it the zero moves up past crossover, above it the resistor's pole with the gate capacitance falls near crossover. Halving the stack copies raises the idle current from 2.5 to 4.1 mA and moves the output pole up, which buys about 5 degrees and 1.5 MHz at once (attempt 3).

## Fix

Stack copies at 1/182 of the output devices (4.1 mA idle at typ), 0.86 pF Miller capacitors (24 um squares) with 8 um rppd zero resistors. The class_ab_idle row moved with the design value (3.61 to 4.51 mA). Drawn core of commit 89112bc, `signoff sim signoff/hilotrack.toml loop_gain|closed_loop --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at rload=22,220 --samples 0` on the merged extraction:

| Corner | Margin 22 ohm (deg) | Margin 220 ohm (deg) | Margin, no load (deg) | Bandwidth 22 ohm (MHz) | Peaking 220 ohm (dB) |
|---|---|---|---|---|---|
| typ | 78.9 | 68.4 | 60.4 | 20.3 | 0.01 |
| slow_cold | 83.2 | 73.9 | 60.5 | 18.6 | 0.00 |
| slow_hot | 82.1 | 71.9 | 62.3 | 13.0 | 0.00 |
| fast_cold | 75.3 | 65.5 | 59.8 | 33.4 | 0.20 |
| fast_hot | 75.0 | 60.7 | 54.2 | 22.9 | 0.39 |

The quiescent current rises by 1.45 mA at typ, and the efficiency falls by about a point (README).
