# Power-down rectifiers taking turns

When en falls, switch_driver turns the PMOS switch off and runs each switch as a rectifier. The NMOS conducts while lx is below vss and the PMOS while lx is above vdd. Each decision comes from a common-gate pair biased at 5 uA, referenced to the rail that the switch connects to. active stays high until lx has stayed between the rails for about 200 ns, or until the power-down timer ends.

## What failed

We ran en falling at typ with 40 mA flowing toward out (PMOS on) and with -22 mA (NMOS on), into a 1.25 V source through 56 uH and 17.6 ohm. The conducting rectifier opened only after the current had reversed by 2 to 10 mA. The reverse current threw lx to the other rail, the other rectifier took over, and the two went on taking turns with lx swinging rail to rail. lx never stayed between the rails, and in one run active fell while -10 mA still flowed, which then drained through the PMOS drain junction for about 200 ns.

## Cause

There were two causes.

- The pairs used L = 0.45 um. The lx-side device, at a higher drain voltage than the diode side, conducted more than its twin (drain-induced barrier lowering), which shifted the trip point a few millivolts toward late opening, and the stage gain was only about 50, so the output crossed the inverter threshold a few millivolts after lx crossed the rail. At 0.5 to 1 ohm this is several milliamperes of reverse current.
- Nothing stopped a rectifier from acting again after the inductor current had once reached zero.

## Fix

- The pair devices are now L = 1 um, and the lx-side device is 10% narrower than the diode side. A DC sweep of the NMOS-side pair puts the trip point at 0.5 mV below vss at typ, 2.5 mV below at slow_hot and 1.5 mV above at fast_cold. The rectifier therefore opens close to zero current, and a remainder of a few milliamperes decays through a drain junction in tens of nanoseconds.
- Two latches, reset while en is high, end the rectifier phase. The first is set once lx is seen outside the rails, and the second once lx is back inside after that. From then on both switches stay off.
- The pull-down of the 200 ns settle filter is now as small as its pull-up (0.5/10 um each), so it discharges only a few times faster than it charges, and ringing of lx that touches a rail briefly does not restart it.

Runs at three corners after the fix (en falls at 1.5 us):

| Corner | Case | active falls after en | Current then | lx beyond vss - 0.3 V | lx beyond vdd + 0.3 V |
|---|---|---|---|---|---|
| typ | +40 mA | 1.75 us | 0.01 mA | 15 ns | 0 ns |
| typ | -22 mA | 0.86 us | -0.32 mA | 20 ns | 108 ns |
| slow_hot | +40 mA | 1.53 us | 0.31 mA | 40 ns | 0 ns |
| slow_hot | -22 mA | 0.99 us | 0.31 mA | 16 ns | 87 ns |
| fast_cold | +40 mA | 1.99 us | 0.20 mA | 24 ns | 58 ns |
| fast_cold | -22 mA | 0.70 us | 0.20 mA | 22 ns | 108 ns |

The junction currents left are 1 to 2 mA for under 110 ns, against the 45 mA for 1.8 us of opening both switches at once. These runs hold out at 1.25 V with an ideal source, so they do not yet show how far out moves. The power_down testbench has still to cover that.
