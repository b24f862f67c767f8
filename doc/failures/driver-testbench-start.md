# Hold testbench start-up

The hold testbench feeds switch_driver with en, ready and cmp through 1 kohm and loads lx with 56 uH and 17.6 ohm into a 1.25 V source. The supply, the out source and the high level of cmp ramp from zero in the first 10 ns, and en and ready rise at 22 ns and 52 ns.

## What failed

- With the supply at its full value at time zero, the operating point failed, first falling back to a transient operating point with the forced-pulse latches at mid-rail, and later failing altogether.
- Once the supply was ramped, the inductor started with -37 mA, and the first cmp edge then switched with the current in the wrong direction.

## Cause

- The driver holds several latches and a loop from the gate chains back through the dead-time sensing. A DC solution with every supply up has no preferred state for them.
- With the supply at zero in the operating point, the 1.25 V out source forward-biased the drain junctions of the power switches through the inductor, which then carried that current into the transient.

## Fix

The out source ramps together with the supply, so the operating point has every node at zero and no current in the inductor. The inductor current is then positive throughout the held window (about 19 mA at its start, rising to 70 mA), so every forced pulse moves lx.
