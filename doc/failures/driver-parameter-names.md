# Subcircuit parameter named ln

The gates in switch_driver.spice are small subcircuits with width and length parameters, for example the inverter with its NMOS and PMOS channel lengths.

## What failed

The first netlist did not load. ngspice reported "Expression err: ln" and "Undefined parameter [l]" inside the kit's sg13_hv_nmos and sg13_hv_pmos subcircuits.

## Cause

The inverter's channel-length parameters were called ln and lp. ln is the natural logarithm in ngspice expressions, and the kit passes l on to its model cards by expressions, so the name was read as the function.

## Fix

The parameters are called lnmos and lpmos. Parameter names that match ngspice functions (ln, log, exp, sqrt and the like) must be avoided in subcircuits that pass them to kit devices.
