# Transient runs stopping with "timestep too small"

## What failed

Runs of the whole circuit and of the hysteresis bench stopped with "Timestep too small". ngspice named a pin or enable node (en, trim2, active, ib_cmp) as the trouble node, and the time moved with every change of options. In the hysteresis bench 1 or 2 of the 20 mismatch samples at slow_cold failed, so the row could not be measured, and the nominal run at fast_cold failed at the first comparator decision.

Later the tracking deck with its envelope at 250 kHz, nothing else changed, stopped at typ at 3.47 us with "trouble with node en". With the step ceiling raised from 1 ns to 10 ns, the 500 kHz run stopped at 2.28 us, and the hold bench at 1.86 us.

## Cause

A NaN in the kit's PSP103 model, which ngspice cannot clear once it is in the solution.

- The hold bench with a 10 ns step ceiling is a reproducer of 45 s. Run under gdb with the invalid-operation exception unmasked in MXCSR from 1 us on, it traps in `eval_0` of psp103.osdi, in a call to `log` with a negative argument (-76.7), for the PMOS power switch `x1.xmpsw`. The 250 kHz tracking run traps at the same call site, for the load `xdrv.xmload1` of the hold-timer comparator (argument -1.6).
- The call site is the flicker-noise term of PSP103 (`Sfl = (NFA - NFB N1 + NFC N1^2) ln((Nm1 + 0.5 dN1) / (Nm1 - 0.5 dN1))`, the bracket being the inversion charge at the drain end), identified from the disassembly around the call.
- A library put in front of `log` (LD_PRELOAD, scratch only) saw the same two negative arguments at that site first, and NaN arguments at a dozen other call sites right after, so the NaN reaches the node voltages. ngspice 45 asks every OSDI model for its noise in every transient load, so a noise term that fails also fails the solution.
- The argument is never negative at a converged point. DC sweeps of both 3.3 V devices from -1000 to 1000 V on every terminal, and a grid of operating points inside the rails, gave no negative argument. It comes from a Newton iterate that is far from the solution, which is likely when one time step has to cover a switching sequence of the driver.
- When a Newton iteration fails, ngspice cuts the step by 8 and starts the next iteration from the failed iterate, not from the last accepted point. Every later iterate is NaN, so the step falls to 1e-20 s. ngspice then names the trouble node as the first free node of the deck (en in the tracking deck), which has nothing to do with the cause.
- The same picture explains the earlier observations: the failure moves with any change of options, because it depends on the step sequence; it does not depend on the iteration limit (itl4 = 100 failed at the same instant as itl4 = 10), the solver (KLU failed 7 ns later than Sparse), the integration method (trap failed too) or rshunt (1e9 ohm failed too); and gear of order 1 and smaller steps (trtol = 3) passed, because their iterates stay closer to the solution.

Neither the model nor the simulator is the project's to change. The cross-coupled load of the comparator, equal to its diodes, was a suspect, since it leaves the first stage without a defined gain at its trip point. The NaN did not come from the comparator, but the load was changed anyway (0.8 of the diodes, comparator.spice), because the trip point no longer rests on load matching alone.

## Fix

- abstol is 1 nA in every run, and every transient bench of the whole circuit starts from zero (uic) with the supply ramping, as before.
- The quiescent and hysteresis benches keep trtol = 3.
- The tracking deck kept a step ceiling of 1 ns, which the 500 kHz runs at all five corners passed until the linear stage was resized. Its ceiling is the parameter tmax. The 250 kHz case runs with 0.5 ns, with which it completes at typ (39,685 time points, 681 s of analysis on the schematic, against a stop at 11.6 us with 1 ns after the comparator change). It is kept as the row slow_envelope_fsw.
- Larger steps are not used to save time. The 500 kHz run with a 10 ns ceiling stopped at 2.28 us, and reltol = 1e-3 with a 1 ns ceiling stopped at 1.41 and 3.21 us.

## Stops after the forced-pulse change

With the new forced-pulse circuit in the driver, a clean-clone CI run stopped twice, both on the extracted core: the quiescent run at typ at 5.04 us (2 ns ceiling), and hysteresis sample 10 of 20 at slow_cold at 12.29 us (no ceiling). The decks from that run, repeated alone, stop at the same instants, so the stop belongs to the step sequence and not to the machine.

A different ceiling only moves the stop. The hysteresis decks of that run at slow_cold:

| Settings | Sample 10 | Sample 11 | Run time of a sample |
|---|---|---|---|
| no ceiling (24 us / 50) | stops at 12.29 us | completes | 110 to 135 s |
| 2 ns | stops at 12.29 us | completes | not taken |
| 5 ns | completes | stops at 11.70 us | about 40 s |
| 5 ns, maxord = 1 | completes | completes | about 108 s |
| no ceiling, maxord = 1 | completes | completes | about 155 s |

The quiescent deck at typ stopped at 5.04 us with a 2 ns ceiling, at 3.10 us with 3 ns and at 2.72 us with 5 ns. It completed with 1.5 ns (700 s) and 1 ns (670 s), all with second-order gear. With maxord = 1 and a 2 ns ceiling it had not finished after 30 minutes.

We tried repeating a stopped run at a smaller ceiling inside the deck, and measuring only a run that reaches its end. signoff treats a run whose log holds "timestep too small" as a run without a value, even when a later run in the same deck completes, so the repeat cannot stand in for settings that complete.

So the hysteresis deck now runs first-order gear (maxord = 1) with a 5 ns ceiling, which passed all 20 samples at slow_cold on the resized linear stage (about 137 s each with other runs sharing the machine). The quiescent deck runs with a 1 ns ceiling, which gave 5.04 mA at typ on the extracted core (978 s with other runs sharing the machine). Why first-order integration completes where second-order does not was not traced; it was chosen because it completed every case tried.

After the linear stage was resized for offset and idle current, the tracking run at fast_cold stopped at 3.81 us with the 1 ns ceiling. The same deck completed with 0.8 ns (1002 s), 0.7 ns (976 s), 0.5 ns (1102 s), and with trtol = 3 at 1 ns (1049 s), all with other runs sharing the machine. The figures of the four runs agree within 0.01%. The tracking deck now has a 0.7 ns ceiling. With it the other four corners completed in 755 to 797 s, no slower than with 1 ns.

A run can still stop this way, since these settings only make a stray iterate less likely. A stop is a failed run, never a figure, and its log names the time.

## Stops in the power_down bench

The power_down deck was first run with first-order gear, trtol = 3 and a 2 ns ceiling, as in the hysteresis deck. The whole circuit then took steps of about 0.25 ns even where nothing switched, 6,415 time points in the first 0.3 us (242 s). With second-order gear and a 0.7 ns ceiling the same 0.3 us took 894 points (31 s), so the deck uses second-order gear.

With a 1 ns ceiling, 19 of the 20 runs at the five corners completed, in 85 to 201 s each. fast_cold case 2 stopped at 0.243 us, at the first lower band edge, with "trouble with node trim2". The deck of that run, repeated alone:

| Settings | fast_cold case 2 | Analysis time (s) |
|---|---|---|
| 1 ns ceiling | stops at 0.243 us | 31 |
| 0.7 ns ceiling | completes | 132 |
| 1 ns ceiling, trtol = 3 | completes | 144 |

The two that completed agree within 0.1% in every figure. The deck now has a 0.7 ns ceiling, as the tracking deck does.

## Starts near steady state

The tracking, quiescent and linear_response decks later moved to a start with the supply on from t = 0 (uic, the bias ready timer charged where the driver is in the deck), and the hysteresis deck to a start from its operating point at -10 mA. The step ceilings, trtol and the integration order of each deck were kept as above. Every run of these decks at the five corners, and the 20 hysteresis samples at slow_cold, completed with them. The hysteresis deck was also tried with uic and .ic on out and active, which took 4,025 accepted and 3,713 rejected points in its first 1.5 us against 309 from the operating point, so the operating point was kept.
