# Zero-current operating point in the startup bench

## What failed

The fourth case of the startup bench must start from an operating point with the core at zero current. We first held the core nodes with .ic. At typ, the transient operating point failed gmin and source stepping, and ngspice fell back to a transient operating point that ended in the running state. The case then read time_us = 0 whether or not the start-up worked, which is the trap that the bench exists to avoid. With only the two mirror gates held, the held values were dropped without a warning.

## Cause

With pgate held at vdd and ngate held at 0 V, the start-up device XMSI conducts fully between two held nodes. ngspice did not converge on that solution, and its fallback gives no error.

## Fix

The bench uses .nodeset for the zero-current guess instead. The operating point then converges, to the running state when the start-up works. Every case is also judged against the final current of the enable-step case, and a final current under 10 uA gives no figure. A start-up that fails therefore leaves the whole row without a value. We checked this by running the bench with XMSI removed at all five corners: no time_us was printed at any corner.
