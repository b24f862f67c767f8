# Transient runs stopping with "timestep too small"

## What failed

Runs of the whole circuit and of the hysteresis bench stopped at random times with "Timestep too small". ngspice named a pin node (en, trim2, active, ib_cmp) as the trouble node, and the time moved with every change of options. In the hysteresis bench 1 or 2 of the 20 mismatch samples failed, so the row could not be measured.

## Cause

The failure was reproduced in a small deck of the comparator and switch_driver. The driver alone also failed in its operating point. The supply current and several internal PSP nodes of the driver (the timer reset device and the edge-detector inverter) alternated from one time point to the next before the collapse. We did not find one faulty device. Changing the integration method, abstol, vntol, itl4 or gmin only moved the failure.

## Fix

- Every transient bench of the whole circuit now starts from zero (uic) with the supply ramping in 0.3 us and enable following, so no DC operating point of the latches is solved.
- The hysteresis bench puts a 100 fF wire load on active, the value that the chip-level wiring of that net is expected to add.
- rshunt = 1e12 ohm is added to the simulator options.

With these the quiescent, tracking and hysteresis benches run at typ, and the 20 hysteresis samples at slow_cold all run. The driver's own convergence is still fragile. Runs at reltol = 1e-3, which would take a third of the CPU time, still collapse, so every bench keeps reltol = 1e-4.
