# hilotrack

hilotrack is a hybrid envelope-tracking supply modulator for the power amplifier of an LTE handset, on IHP SG13G2 with the 3.3 V devices. A linear stage with a gain of 2 sets the PA supply from the envelope, and a buck carries most of the load current. The buck is switched by a hysteretic comparator that watches the linear stage's output current. That current is sensed by 1:200 replicas of the class-AB output devices, so there is no sense resistor in the load path. The comparator's hysteresis is a designed current I_h, trimmed by three pins, which makes the current band 2 N I_h whatever the sense resistor does. A hold-time limit in the driver keeps the switching frequency near 1 MHz on fast envelopes, where a plain hysteretic loop would fall to the envelope frequency.

```
 env (50 ohm) --> [ota] --gp,gn--> [output_stage] ---------+---> out (PA supply, 22 ohm)
                    ^                 |     |               |
                    +------ fb -------+     | gp,gn         L 56 uH, 17.6 ohm (off chip)
                                            v               |
                             [replica_sense] --sense,sref--> [comparator] --cmp--> [switch_driver] --> lx
                                                  I_h <--/    ^ trim[2:0]           ^ en    | active
                             [bias] --reference currents, ready----------------------------+
                               ^--------------------------- active ------------------------ every block
```

## Results

Every figure below comes from one `make check` run (`signoff run signoff/hilotrack.toml`) on a clean clone of commit b97f724, 2026-12-19, on the schematic with estimated wire loads. No layout is drawn yet, so no figure is extracted. The tracking figures use the test waveform 0.625 + 0.5 sin(2 pi 500 kHz t) V into 22 ohm with 20 pF, trim at mid-code 100.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Buck share of the load current (%) | at least 50 | 69.1 | 61.3 | 60.7 | 79.2 | 78.7 |
| Tracking error, peak (mV) | at most 50 | 19.6 | 17.1 | 26.5 | 14.0 | 21.7 |
| Efficiency (%) | at least 45 | 54.9 | 58.0 | 59.9 | 49.1 | 51.3 |
| Average f_sw (MHz) | 0.5 to 2 | 1.0 | 1.0 | 1.0 | 1.5 | 1.5 |
| 1-dB bandwidth, 22 ohm (MHz) | at least 10 | 14.9 | 15.1 | 10.6 | 20.1 | 14.3 |
| Phase margin, 22 ohm (deg) | at least 50 | 99.8 | 106.7 | 97.0 | 104.1 | 96.0 |
| Phase margin, 220 ohm (deg) | at least 50 | 69.8 | 80.2 | 68.7 | 74.0 | 62.7 |
| Bias start-up, worst case (us) | at most 5 | 0.11 | 0.13 | 0.13 | 0.09 | 0.10 |
| Output ripple at f_sw (mV, stretch) | at most 10 | 8.0 | 6.7 | 12.5 | 4.8 | 9.4 |
| Dead time, shorter transition (ns) | 3 to 6, each transition | 4.1 | 4.9 | 5.1 | 3.3 | 3.5 |
| Forced pulse (ns) | 40 to 60 | 50.2 | 49.5 | 51.9 | 48.6 | 50.3 |
| Driver delay, cmp to lx (ns) | at most 25 | 5.9 | 6.7 | 7.5 | 4.6 | 5.2 |

The last three rows are the project's own, from the driver budget. The others are the specification's.

| Row | Limit | Figure |
|---|---|---|
| Hysteresis band within 25% of 11.2 mA, 20 mismatch samples at slow_cold | 19 of 20 | 20 of 20, band 9.6 to 10.9 mA |
| Quiescent supply current, typ, no load, 0.625 V input | at most 16 mA | 5.67 mA |
| Model against transistors, average f_sw | at most 15% | not built |
| Efficiency on an LTE envelope, model (stretch) | at least 50% | not built |

The quiescent figure splits as follows by block, from the same bench at typ with a separate supply source for each block (a scratch copy of the deck, schematic): linear stage 4.92 mA, switch_driver 0.37 mA, comparator 0.21 mA, replica_sense 0.10 mA, bias 0.07 mA. At its DC operating point (loop_gain bench) the linear stage draws about 3.1 mA. The remaining 1.8 mA is the buck ripple that it sources while the idle inductor current is negative, against 1.4 mA in the budget.

The 1-dB bandwidth requirement applies to the extracted core. The figures above are schematic figures and stand in until the core is drawn.

Without mismatch the band (`make hysteresis-corners`, runs/hysteresis_corners.txt) reads 11.18 mA at typ and lies between 10.26 mA (slow_hot) and 12.17 mA (fast_cold).

`make check` prints the analysis time that ngspice reports for every run. One tracking run (12 us of the whole circuit) took 268 to 422 s in the run above and 146 to 215 s in a later clean-clone run of commit 0bc4012 with the same circuits, both with eight runs sharing the machine. The budget is 5 minutes a run, so it holds only when the machine runs at the later speed (listed in signoff/pending). The whole `make check` took 10.7 and 7 minutes of wall time on 8 cores.

## Running

The main job runs the whole circuit on the test waveform at typ and prints its figures:

    make tracking

The test command runs the unit tests of the project's own measurements, then `signoff run` on the whole configuration, then prints the analysis time of every run and the open items:

    make check

`signoff` is the project's sign-off tool and must be installed on the machine. It judges the figures against the locked rows in signoff/hilotrack.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending, which is not a sign-off.

The flow also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy and pytest, and GNU make. `.ci/run` installs the Python and Debian packages and calls `make check`.

Longer runs are make targets whose results are committed:

| Target | What it does | Result |
|---|---|---|
| `make hysteresis-corners` | hysteresis bench at the five corners without mismatch | runs/hysteresis_corners.txt |
| `make sizing` | gm/ID and inverter-chain delay tables from the kit | sizing/tables/ |

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuits/ota.spice | PMOS-input folded cascode, 650 uA tail, floating class-AB copy in the summing branch |
| output_stage | circuits/output_stage.spice | 2.4 mm PMOS and 0.6 mm NMOS output devices, translinear class-AB control, Miller capacitors, 8k/8k divider with a feed-forward capacitor |
| replica_sense | circuits/replica_sense.spice | one-finger replicas of each output device (1:200), drains held at out by matched diode-cascode pairs, 1 kohm to vss on each side |
| comparator | circuits/comparator.spice | PMOS pair with cross-coupled load, I_h = (6 + code) x 2.7 uA steered into sense or sref by cmp |
| switch_driver | circuits/switch_driver.spice | hold timer (t_hold 820 ns at typ) with restart on every output edge, 50 ns forced pulse, dead-time interlock, tapered chains, 8.4 mm PMOS and 2.0 mm NMOS switches, first-cut power-down sequence |
| bias | circuits/bias.spice | beta multiplier plus V_GS/R leg, start-up, ready after the currents settle, five 20 uA sinks |
| linear_stage, hilotrack | circuits/linear_stage.spice, circuits/hilotrack.spice | wiring levels |

The pins of the top level are env, out, lx, en, trim2, trim1, trim0, vdd and vss. trim[2:0] sets I_h from 0.6 to 1.3 times its mid-code value in steps of 0.1.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| tracking | benches/tracking.sp with benches/tracking_figures.py | error_mv, efficiency_pct, fsw_mhz, share_pct, ripple_mv |
| hysteresis | benches/hysteresis.sp | band_ma, band_ok |
| closed_loop | benches/closed_loop.sp | bw1db_mhz |
| loop_gain | benches/loop_gain.sp | pm_deg, ugf_mhz at 22 and 220 ohm |
| quiescent | benches/quiescent.sp | idd_ma |
| startup | benches/startup.sp | time_us for an enable step, 10 us and 1 ms supply ramps and a zero-current operating point |
| hold | benches/hold.sp | thold_ns, pulse_ns, spacing_ns, restart_error_pct, dead_time_ns, delay_ns |

The ripple is taken as the largest deviation of out - 2 env from its fit by the DC term and the first three envelope harmonics, over 8 to 12 us. The transient benches of the whole circuit start from zero with the supply ramping, so no DC operating point of the driver's latches is solved.

## Documents

- doc/design_review.rst holds the findings of the plan review, their fixes and the runs that cover them.
- doc/failures/ holds a short note for every design failure met so far.
- signoff/pending lists every row that is not met and every part that is not built yet.
