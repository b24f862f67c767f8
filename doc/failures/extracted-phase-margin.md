# Phase margin lost on the extracted core

## What failed

With the drawn core simulated from its extraction (build/merged, `signoff sim signoff/hilotrack.toml loop_gain --corner CORNER`), the phase margin at 220 ohm is under the 50 degree limit at fast_hot and only just above it elsewhere.

| Corner | Extracted, 220 ohm (deg) | Schematic without wire loads, 220 ohm (deg) |
|---|---|---|
| typ | 50.1 | 72.4 |
| slow_cold | 57.4 | |
| slow_hot | 51.0 | |
| fast_cold | 52.4 | |
| fast_hot | 44.4 | 64.7 |

The schematic column is the same bench with `--schematic`. At 22 ohm the extracted margin is 90 degrees or more at every corner. The merged netlists agree with Magic's own here: a copy of the typ deck with Magic's netlists in place of the merged ones gives 49.8 degrees.

## Cause

We changed one thing at a time in scratch copies of the typ deck at 220 ohm.

| Change to the extracted core | Margin (deg) | Crossover (MHz) |
|---|---|---|
| none | 50.1 | 96.8 |
| pre_layout=1 on every transistor | 65.1 | 70.0 |
| no shorted dummies | 54.6 | 100.0 |
| each junction area held to one end region (w x 0.34 um) | 53.1 | 98.9 |
| no wiring capacitors | 50.7 | 111.3 |

Most of the loss comes with pre_layout=0, which every extracted transistor carries. In the kit's 3.3 V models it takes 100 nm off the PMOS dlq and 24 nm off its lov, 10 nm off the NMOS lov, and drops the NMOS fringe term cfrw. The loop then crosses over at 97 MHz in place of 70 MHz.

A smaller part comes from junctions that are not in the layout. Magic gives the first transistor on each net a source area and perimeter equal to that net's Metal1 area and perimeter (the node records in flat.ext hold the same numbers). On gp this is 85 um2 and 733 um on a shorted dummy, about 90 fF at zero bias, and gn has about as much.

## Fix

The extracted core keeps its post-layout models, so the compensation was set on it. After the output PMOS was halved, the margin at 220 ohm on the extracted core was 53.4 degrees at typ and 45.3 at fast_hot with 0.25 pF Miller capacitors. They are now 16 um squares (0.38 pF), which moves the 220 ohm crossover down by about 6% and the phase at crossover up by 13 to 14 degrees. Extracted core, `signoff sim signoff/hilotrack.toml loop_gain|closed_loop --corner CORNER`:

| Corner | 220 ohm margin, 0.25 pF (deg) | 220 ohm margin, 0.38 pF (deg) | 1-dB bandwidth, 0.38 pF (MHz) |
|---|---|---|---|
| typ | 53.4 | 67.1 | 19.5 |
| slow_hot | 54.3 | 67.8 | 13.1 |
| fast_cold | 57.3 | 71.6 | 28.4 |
| fast_hot | 45.3 | 58.3 | 19.9 |

The bandwidth at slow_hot falls from 15.6 to 13.1 MHz, still 31% above the 10 MHz limit.

Every margin in this note came from the single-injection bench, which read 30 to 40 degrees high at 220 ohm. The two-injection bench and the compensation that replaced this one are in single-injection-phase-margin.md.
