# Sizing tables

We size the OTA, comparator and bias devices from gm/ID tables, and the switch drivers from a delay table of tapered inverter chains. Both sets are simulated with ngspice on the kit's 3.3 V devices (`sg13_hv_nmos`, `sg13_hv_pmos`) and written to `tables/`. Every table is generated, so edit the scripts and never the CSV files.

Remake all of them from the repository root with `make sizing` (or `python3 sizing/gmid.py` and `python3 sizing/delay.py`). `PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. The gm/ID set takes about 3 s and the delay set about 20 s, with two ngspice runs at a time, each on one thread.

## Corners

The models are loaded as the sign-off flow loads them (section `mos_tt`, `mos_ss` or `mos_ff` of `cornerMOShv.lib`, all four OSDI files of the kit).

| corner | process | temperature | supply (delay only) |
| --- | --- | --- | --- |
| typ | tt | 27 C | 3.3 V |
| slow_cold | ss | -40 C | 3.0 V |
| slow_hot | ss | 85 C | 3.0 V |
| fast_cold | ff | -40 C | 3.6 V |
| fast_hot | ff | 85 C | 3.6 V |

## gm/ID tables

`tables/gmid_<nmos|pmos>_<corner>.csv` hold one device of W = 10 um (one finger) at L = 0.45, 0.9 and 1.8 um, with |Vds| = 1.0 V and source tied to bulk. For each length there is a row at every integer gm/ID from 4 to 24, interpolated on the stretch where gm/ID falls monotonically with Vgs. Rows above the peak gm/ID of a corner are left out, so the hot corners stop short of 24. PMOS voltages and currents are given as magnitudes.

| column | unit | meaning |
| --- | --- | --- |
| l_um | um | drawn length |
| vgs_v | V | gate-source voltage |
| gm_id | 1/V | transconductance efficiency |
| id_w_ua_um | uA/um | drain current per um of width |
| ft_ghz | GHz | gm / (2 pi Cgg) |
| gm_gds | | intrinsic gain |

The quantities are worked out as follows:

- gm is the derivative of the drain current over a 5 mV Vgs sweep.
- gds is a central difference between drain voltages of 0.98 and 1.02 V.
- Cgg is taken from the gate current of a 1 MHz AC run at each table point. The model's own `cgg` is not used because it leaves out the overlap capacitances, which are about 40% of the total at L = 0.45 um.

The script stops if gm differs by more than 2% from the model's `gm` or from the AC drain current, or if gds differs by more than 5% from the model's `gds`.

At the cold corners a given gm/ID sits deeper in inversion (kT/q is smaller), so ID/W and fT at a fixed gm/ID come out higher at slow_cold than at typ. The Vgs column carries the threshold shift.

## Delay tables

`tables/delay_<corner>.csv` hold the driver chains for the buck's power switches, whose gates are the load: an 8.4 mm PMOS (`pmos_switch`) and a 2.0 mm NMOS (`nmos_switch`), both at L = 0.45 um. Every inverter has L = 0.45 um and a PMOS of 2.5 times the NMOS width. The first stage has a 2 um NMOS, and each stage is larger than the one before by the taper (3, 4, 5 or 6). The stage count is the smallest one whose taper covers the ratio of switch width to first-stage gate width (1200 for the PMOS switch, 286 for the NMOS switch). Devices are split into fingers of at most 10 um.

The chain input is driven by a 100 ps ramp through a source inverter of first-stage size. The switch drain is tied to its source, so the load is the gate capacitance without the Miller charge of the LX swing. Expect the real edge to be slower while LX moves.

| column | unit | meaning |
| --- | --- | --- |
| load | | `pmos_switch`, `nmos_switch` or `fo4` |
| taper | | size ratio of adjacent stages |
| stages | | inverters in the chain |
| first_wn_um, last_wn_um | um | NMOS width of the first and last stage |
| tp_rise_ps, tp_fall_ps | ps | 50% of chain input to 50% of switch gate, for a rising and a falling gate |
| edge_rise_ps, edge_fall_ps | ps | 10% to 90% edge at the switch gate |

The `fo4` row is the unit inverter (2 um NMOS) driving four times its own size, with its input shaped by a quarter-size inverter and its load loaded by a further factor of four. Its edge columns are taken at the unit inverter's output.

## Tests

`tests/test_sizing.py` covers the post-processing without running ngspice: gm/ID, fT and gain against known answers, the gm/ID grid, the reading of raw files and logs, and the rise and fall assignment of the delay table. Run it with `python3 -m pytest tests/test_sizing.py`.
