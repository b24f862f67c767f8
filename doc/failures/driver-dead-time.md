# Dead time below 3 ns

Each power switch in switch_driver may turn on only after the gate of the other switch has been seen off. A skewed inverter watches each gate (it trips near vdd on the PMOS gate and near vss on the NMOS gate), and an RC delay (rppd into a cap_cmim, between two inverters) adds a fixed time before the other chain is released. The testbench takes dead time from the off-going gate crossing 0.6 V from its off rail to the on-going gate crossing 0.6 V from its off rail. At 0.6 V of gate drive the large switches conduct well under 1 mA.

## What failed

With 10 kohm and 0.1 pF in each delay, the dead time at typ was 1.9 ns from PMOS off to NMOS on and 2.2 ns from NMOS off to PMOS on, below the 3 ns floor.

## Cause

The gate sensing and the first stages of the chain are fast at typ, and the two directions differ because the two chains have different lengths and loads.

## Fix

The delay resistors were lengthened, and set separately for the two directions to balance them. The PMOS-gate delay uses rppd of l = 78 um, the NMOS-gate delay l = 62 um, both with 0.1 pF. Results from the hold testbench:

| Corner | PMOS off to NMOS on (ns) | NMOS off to PMOS on (ns) |
|---|---|---|
| typ | 4.31 | 4.12 |
| slow_cold | 4.91 | 4.86 |
| slow_hot | 5.62 | 5.13 |
| fast_cold | 3.29 | 3.33 |
| fast_hot | 3.74 | 3.49 |

The margins are 0.29 ns at fast_cold and 0.38 ns at slow_hot. An RC delay spreads less over corners than an inverter chain, so a larger share of RC delay would widen these margins if extraction moves the numbers.
