# hilotrack

hilotrack is a hybrid envelope-tracking supply modulator for the power amplifier of an LTE handset, on IHP SG13G2 with the 3.3 V devices. A linear stage with a gain of 2 sets the PA supply from the envelope, and a buck carries most of the load current. The buck is switched by a hysteretic comparator that watches the linear stage's output current. That current is sensed by 1:200 replicas of the class-AB output devices, so there is no sense resistor in the load path. The comparator's hysteresis is a designed current I_h, trimmed by three pins, which makes the current band 2 N I_h whatever the sense resistor does. A hold-time limit in the driver keeps the switching frequency near 1 MHz on fast envelopes, where a plain hysteretic loop would fall to the envelope frequency.

```
 env (50 ohm) --> [ota] --gp,gn--> [output_stage] ---------+---> out (PA supply, 22 ohm)
                    ^                 |  | dp,dn            |
                    +------ fb -------+  v                  L 56 uH, 17.6 ohm (off chip)
                                   [replica_sense] --sense,sref--> [comparator] --cmp--> [switch_driver] --> lx
                                                        I_h <--/    ^ trim[2:0]           ^ en    | active
                             [bias] --reference currents, ready----------------------------+
                               ^--------------------------- active ------------------------ every block
```

The core (ota, output_stage, replica_sense, comparator) is drawn by one gdstk script and every bench of the whole circuit simulates it from its extraction. switch_driver and bias stay schematic.

@@RESULTS@@

## Running

`signoff` is the project's sign-off tool and must be installed on the machine. It judges the figures against the locked rows in signoff/hilotrack.limits.toml and signoff/hilotrack_core.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending, which is not a sign-off.

The main job runs the whole circuit on the test waveform at typ and prints its figures:

    make extracted tracking

The test command runs the unit tests of the project's own measurements, draws and extracts the core, then runs `signoff run` on both configurations, and prints the analysis time of every run and the open items:

    make check

The flow also needs ngspice 45, Magic and netgen (which signoff runs), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, pytest and gdstk, and GNU make. `.ci/run` installs the Python and Debian packages and calls `make check`.

| Target | What it does | Result |
|---|---|---|
| `make layout` | GDS of the four core cells from layout/core.py | build/layout/ |
| `make extracted` | Magic's netlists through `signoff extract`, and the same with each array's fingers merged (layout/merge.py) | build/extracted/, build/merged/ |
| `make picture` | PNG of the drawn core ($PYTHON_EXE with the klayout module) | doc/core_layout.png |
| `make hysteresis-corners` | hysteresis bench at the five corners without mismatch | runs/hysteresis_corners.txt |
| `make crossed-corners` | each block's shortest bench at seven crossings of process, supply, temperature and passives, outside CI | runs/crossed_corners.txt |
| `make sizing` | gm/ID and inverter-chain delay tables from the kit | sizing/tables/ |

@@CIPLAN@@

## Configurations

| File | Kind | What it judges |
|---|---|---|
| signoff/hilotrack.toml | models | every locked row of the whole circuit at the five corners, the project's own rows and the bias fault. ota, output_stage, replica_sense and comparator are simulated from build/merged |
| signoff/hilotrack_core.toml | analog | DRC and LVS of the four drawn cells, the 1-dB bandwidth on Magic's own extraction at the five corners, and the layout fault |

Magic extracts one transistor per finger (822 in the four cells, against 94 in the schematics). layout/merge.py writes identical fingers back as one device with m copies, which keeps every capacitor and leaves 193 transistors, and signoff accepts these netlists through its `extracted` key. The bandwidth row of the core configuration is judged on Magic's own netlists.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuits/ota.spice | PMOS-input folded cascode, 650 uA tail into a 320/0.9 um pair, 92 uA folded branches, floating class-AB copy in the summing branch |
| output_stage | circuits/output_stage.spice | 1.2 mm PMOS and 0.6 mm NMOS output devices in 200 fingers each, with one finger of each (the replicas) brought out as dp and dn, translinear class-AB control for 2.5 mA idle, 0.38 pF Miller capacitors, 8k/8k divider with a 0.38 pF feed-forward capacitor |
| replica_sense | circuits/replica_sense.spice | replica drains held at out by matched diode-cascode pairs, 1 kohm to vss on each side |
| comparator | circuits/comparator.spice | PMOS pair with a cross-coupled load at 0.8 of its diodes, I_h = (6 + code) x 2.8 uA steered into sense or sref by cmp |
| switch_driver | circuits/switch_driver.spice | hold timer (t_hold 820 ns at typ) with restart on every output edge, forced pulse timed by an rppd and cap_cmim ramp against vdd/2, dead-time interlock, tapered chains, 8.4 mm PMOS and 2.0 mm NMOS switches, first-cut power-down sequence |
| bias | circuits/bias.spice | beta multiplier plus V_GS/R leg, start-up, ready after the currents settle, five 20 uA sinks |
| linear_stage, hilotrack | circuits/linear_stage.spice, circuits/hilotrack.spice | wiring levels |

The pins of the top level are env, out, lx, en, trim2, trim1, trim0, vdd and vss. trim[2:0] sets I_h from 0.6 to 1.3 times its mid-code value in steps of 0.1. The design has no synthesised logic. The driver's gates are transistor-level and are judged by the hold and dead_time benches.

## Layout

layout/core.py holds a device table and a floorplan for each cell, and layout/draw.py the device, guard-ring, array and wiring code. Devices are drawn from the kit's layer rules, placed in rows of diffusion strips and wired net by net.

- The output arrays are two-finger units in three rows. The replica is one finger of a unit in the middle of the middle row, with the same poly bus, gate strap and neighbours as every other finger. Only its drain metal differs.
- The OTA's input pair is common-centroid over two rows with dummies, and its folding sinks and summing mirror are interleaved.
- The comparator's input pair is common-centroid over two rows, and its four load devices share one centroid in 0.8 um fingers. The I_h units sit in two rows on either side of the reference.
- Every strip ends in a shorted dummy. NMOS groups have a substrate ring and PMOS groups an n-well ring, with well ties at both ends of every row.

![drawn core](doc/core_layout.png)

The picture is made by layout/picture.py from `make layout`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| tracking | benches/tracking.sp with benches/tracking_figures.py | error_mv, efficiency_pct, fsw_mhz, share_pct, ripple_mv; fenv sets the envelope and tmax the step ceiling |
| hysteresis | benches/hysteresis.sp | band_ma, band_ok |
| closed_loop | benches/closed_loop.sp | bw1db_mhz |
| loop_gain | benches/loop_gain.sp | pm_deg, ugf_mhz at 22 and 220 ohm |
| quiescent | benches/quiescent.sp | idd_ma |
| startup | benches/startup.sp | time_us for an enable step, 10 us and 1 ms supply ramps and a zero-current operating point |
| hold | benches/hold.sp | thold_ns, pulse_ns, spacing_ns, restart_error_pct, dead_time_ns, delay_ns |
| linear_dc | benches/linear_dc.sp | offset_mv, idle_ma, offsets at both ends of the input range |
| dead_time | benches/dead_time.sp | dead_time_ns at one cmp edge each way, short enough for mismatch samples |

The ripple is taken as the largest deviation of out - 2 env from its fit by the DC term and the first three envelope harmonics, over 8 to 12 us. The transient benches of the whole circuit start from zero with the supply ramping, so no DC operating point of the driver's latches is solved. Steps are held short, because a Newton iterate far from the solution can carry a NaN out of the kit's PSP model and stop the run (doc/failures/bench-timestep-collapse.md). The tracking deck has a 0.7 ns step ceiling and 0.5 ns for the 250 kHz case, the quiescent deck 1 ns, and the hysteresis deck 5 ns with first-order integration.

## Documents

- doc/design_review.rst holds the findings of the plan review and of the review of the first whole circuit, their fixes and the runs that cover them.
- doc/failures/ holds a short note for every design failure met so far.
- signoff/pending lists every row that is not met and every part that is not built yet.
