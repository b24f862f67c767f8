# Dummy fingers counted as devices in LVS

## What failed

The first drawn replica_sense failed LVS (`signoff run signoff/hilotrack_core.toml --only drc,lvs`) with 10 NMOS and 16 PMOS in the layout against 4 and 8 in the schematic. The dummy fingers at the ends of each strip appeared as extra devices on dp, dn, out and sense.

## Cause

Each dummy had both diffusions on the net at the end of its strip and its gate on the rail that turns it off. LVS drops only a dummy whose gate, source and drain are all on one net, so these stayed in the netlist as off transistors.

## Fix

A dummy finger now takes the end net of its strip on its gate as well as on both diffusions. The strip builder turns the fingers so that a source sits at each end where the order of fingers allows it, which puts most dummies on vdd or vss. Dummies in the output arrays are separate units with every terminal on the rail. All four cells then matched.
