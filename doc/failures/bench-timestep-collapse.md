# Transient runs stopping with "timestep too small"

## What failed

Runs of the whole circuit and of the hysteresis bench stopped with "Timestep too small". ngspice named a pin or enable node (en, trim2, active, ib_cmp) as the trouble node, and the time moved with every change of options. In the hysteresis bench 1 or 2 of the 20 mismatch samples at slow_cold failed, so the row could not be measured, and the nominal run at fast_cold failed at the first comparator decision.

## Cause

Every collapse we looked at came at a comparator decision or a driver edge. A small deck of the comparator and switch_driver reproduced it, and the driver alone also failed in its DC operating point. In one whole-circuit run the supply current and several internal PSP nodes of the driver alternated from one time point to the next just before the collapse. The named nodes are high-impedance nets that fan out to many gates. The Newton iteration did not meet the default current tolerance of 1 pA at those nets while everything around them switched. Changing the integration method, vntol, itl4, chgtol or gmin only moved the failure.

## Fix

- abstol is 1 nA in every run. With it the hysteresis run at fast_cold, which failed every time before, passes. The smallest current that any figure rests on is the 27 uA of I_h.
- The quiescent and hysteresis benches set trtol = 3. With abstol alone the quiescent run at typ and one of the 20 hysteresis samples still collapsed in a full run. trtol = 3 is not set for the tracking bench, because it made each tracking run take over 5 minutes of CPU, and the tracking runs have not collapsed at the default.
- Every transient bench of the whole circuit starts from zero (uic) with the supply ramping in 0.3 us and enable following, so no DC operating point of the latches is solved.
- The hysteresis bench puts a 100 fF wire load on active, about what the chip-level wiring of that net adds.
- rshunt = 1e12 ohm is added to the simulator options.

Runs at reltol = 1e-3, which would take a sixth of the CPU time, still collapse within the first 2.5 us, so every bench keeps reltol = 1e-4.
