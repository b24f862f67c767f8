# Power switches too small for 1 ohm at slow_hot

The power switches in switch_driver are one PMOS from vdd to lx and one NMOS from lx to vss, both at L = 0.45 um, and each must stay at 1 ohm or less at slow_hot (ss, 3.0 V, 85 C).

## What failed

We started from 3.5 mm of PMOS and 1.5 mm of NMOS. An operating point with 50 mV across each device and the full supply on the gate gave these resistances:

| Device | Width | typ | slow_hot |
|---|---|---|---|
| PMOS | 3.5 mm | 1.54 ohm | 2.32 ohm |
| NMOS | 1.5 mm | 0.94 ohm | 1.28 ohm |

## Cause

The 3.3 V PMOS at L = 0.45 um carries about 4.2 times less current per micron than the NMOS in the linear region at slow_hot, not the factor of about 2.3 that the first sizing assumed.

## Fix

The PMOS is now 8.4 mm (ng = 480) and the NMOS 2.0 mm (ng = 200). The same operating point gives 0.97 ohm and 0.96 ohm at slow_hot. The hold testbench reads them in the circuit at 30 to 45 mA:

| Corner | ron_p_ohm | ron_n_ohm |
|---|---|---|
| typ | 0.64 | 0.70 |
| slow_hot | 0.97 | 0.95 |
| fast_cold | 0.43 | 0.50 |

The larger PMOS raises the gate charge. The supply charge of one switching cycle (gate charge, chain crowbar and the lx edge) is 165 pC at typ and 200 pC at 3.6 V. At 1.2 MHz the driver then draws about 0.25 mA at typ and 0.30 mA at 3.6 V, static current included. At 1.5 MHz the cycle charge costs 0.8 mW at typ and 1.1 mW at 3.6 V, against the 0.2 mW that the power budget carries for gate charge, so the budget needs updating.
