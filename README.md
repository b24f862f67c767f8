# hilotrack

hilotrack is a hybrid envelope-tracking supply modulator for the power amplifier of an LTE handset, on IHP SG13G2 with the 3.3 V devices. A linear stage with a gain of 2 sets the PA supply from the envelope, and a buck carries most of the load current. The buck is switched by a hysteretic comparator that watches the linear stage's output current. That current is sensed by 1:200 replicas of the class-AB output devices, so there is no sense resistor in the load path. The comparator's hysteresis is a designed current I_h, trimmed by three pins, which makes the current band 2 N I_h whatever the sense resistor does. A hold-time limit in the driver keeps the switching frequency near 1 MHz on fast envelopes, where a plain hysteretic loop would fall to the envelope frequency. A pin wide switches the linear stage into a second range for 10 MHz channels by raising its class-AB idle current and switching out part of its Miller capacitance. Its 1-dB bandwidth is at least 20 MHz at every corner with 0.625 V in, but below 20 MHz at slow_hot with 0.125 V in, which misses the project's own 20 MHz row there.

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

## Results

Every figure in the first three tables comes from one `make check` run on a clean clone of commit 50a43b0, 2026-12-24, on 8 cores, with wide low (the first range). ota, output_stage, replica_sense and comparator are simulated from their extraction with the fingers of each array merged (build/merged), and switch_driver and bias from their schematics. The tracking figures use the test waveform 0.625 + 0.5 sin(2 pi 500 kHz t) V into 22 ohm with 20 pF, trim at mid-code 100, from a start near steady state (see Benches). The run ended in SIGNOFF PASS for signoff/hilotrack_core.toml and SIGNOFF PASS for signoff/hilotrack.toml. The datasheet (doc/datasheet.md) gives the same run as min, typ and max with the model's figures.

| Row | Limit | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Buck share of the load current (%) | at least 50 | 69.7 | 61.6 | 61.3 | 79.5 | 79.1 |
| Tracking error, peak (mV) | at most 50 | 17.8 | 17.0 | 24.7 | 11.9 | 17.9 |
| Efficiency (%) | at least 45 | 53.8 | 58.4 | 58.8 | 49.3 | 49.8 |
| Average f_sw (MHz) | 0.5 to 2 | 1.0 | 1.0 | 1.0 | 1.5 | 1.5 |
| Model against transistors, average f_sw (%) | at most 15 | 0 | 0 | 0 | 0 | 0 |
| 1-dB bandwidth, 22 ohm (MHz) | at least 10 | 20.2 | 18.6 | 13.0 | 33.3 | 22.8 |
| 1-dB bandwidth on Magic's own extraction (MHz) | at least 10 | 20.2 | 18.6 | 12.9 | 33.3 | 22.8 |
| Phase margin, 22 ohm (deg) | at least 50 | 79.0 | 83.4 | 82.2 | 75.4 | 75.1 |
| Phase margin, 220 ohm (deg) | at least 50 | 68.5 | 73.8 | 72.1 | 65.6 | 60.8 |
| Bias start-up, worst case (us) | at most 5 | 0.11 | 0.13 | 0.14 | 0.09 | 0.10 |
| Output ripple at f_sw (mV, stretch) | at most 10 | 5.6 | 5.3 | 8.9 | 3.2 | 5.7 |
| LTE efficiency, model (%, stretch) | at least 50 | 46.3 | 49.0 | 49.2 | 43.3 | 43.7 |
| Phase margin, 20 pF and no load (deg) | at least 45 | 60.3 | 59.7 | 61.9 | 59.9 | 54.2 |
| Closed-loop peaking, 220 ohm (dB) | at most 2 | 0.01 | 0.00 | 0.00 | 0.21 | 0.39 |
| Closed-loop peaking, 220 ohm, Magic's own extraction (dB) | at most 2 | 0.01 | 0.00 | 0.00 | 0.21 | 0.40 |
| Hysteresis band without mismatch, Magic's own extraction (mA) | 10.08 to 12.32 | 11.09 | 10.37 | 10.22 | 12.12 | 12.10 |
| Dead time, shorter transition (ns) | 3 to 6 | 4.1 | 4.9 | 5.1 | 3.3 | 3.5 |
| Forced pulse (ns) | 40 to 60 | 49.3 | 57.8 | 56.8 | 41.9 | 41.6 |
| Driver delay, cmp to lx (ns) | at most 25 | 5.9 | 6.7 | 7.5 | 4.6 | 5.2 |
| Hold-time restart error (%) | at most 2 | 0.009 | 0.009 | 0.010 | 0.010 | 0.010 |
| t_hold (ns) | 10% inside the model's plateau | 822 | 983 | 1006 | 661 | 676 |

The last nine rows are the project's own, from the stability plan, the sense-chain plan, the driver budget and the model's plateau analysis (runs/thold_sweep.txt, whose limits of 806 to 1085 ns at typ, 725 to 1140 and 723 to 1143 ns at the slow corners and 604 to 723 and 606 to 721 ns at the fast corners are held by the hold_time rows). The others are the specification's. The ripple stretch row is met at every corner as the bench measures it, but its fit of the envelope harmonics also removes the switching ripple's fundamental, because f_sw locks to a harmonic of the envelope (J4 in doc/design_review.rst, listed in signoff/pending as ripple_method). The LTE stretch row is missed at every corner (doc/failures/lte-efficiency.md), and its locked row carries the out_of_reach records.

| Row | Limit | Figure |
|---|---|---|
| Hysteresis band within 25% of 11.2 mA, 20 mismatch samples at slow_cold | 19 of 20 | 20 of 20 (10.05 to 10.94 mA) |
| Quiescent supply current, typ, no load, 0.625 V input | at most 16 mA | 6.59 mA |
| Switching on a 250 kHz envelope, typ | 0.5 to 2 MHz | 1.0 MHz |
| Upper trip point at out 0.25 and 2.25 V against 1.25 V, slow_cold | within 3% | +1.23 and -1.11% |
| Lower trip point at out 0.25 and 2.25 V against 1.25 V, slow_cold | within 3% | -1.20 and +1.09% |
| Forced pulse at 3.6 V, slow_hot | 40 to 60 ns | 58.5 ns |
| Forced pulse at 3.0 V, fast_cold | 40 to 60 ns | 41.1 ns |
| Output offset, mean and 3 sigma of 20 samples at typ | within 10 mV | -9.2 to 9.2 mV |
| Class-AB idle current, 20 samples at typ | 3.61 to 4.51 mA | 3.64 to 4.41 mA |
| Dead time, 20 samples at fast_cold | 3 to 6 ns | 3.26 to 3.36 ns |

The last eight rows are the project's own. The class-AB idle row passes on the draws its 20 samples get: with the merged core's shorted dummies left out, a netlist with the same nominal figures, two of the samples fell outside it (3.538 and 4.546 mA, doc/failures/class-ab-idle-spread.md). The power_down bench runs four cases at each corner: en falling at the peak inductor current on the test waveform with the 22 ohm load (case 1), en falling at the upper and lower band edges with no load (cases 2 and 3), and en rising with no load (case 4). Its rows are the project's own, from the enable and power-down plan:

| Row | Limit | Figure over the corners and cases |
|---|---|---|
| Lowest out | at least -0.3 V | -0.019 V |
| Highest out, below vdd | at least -0.3 V | 0.756 V below vdd |
| Supply current left 300 ns after active falls, cases 1 to 3 | at most 0.1 mA | 0.009 to 0.020 mA |
| en falling to active falling, cases 1 to 3 | at most 6 us | 0.36 to 2.59 us |
| Inductor current under 1 mA to active falling, cases 1 to 3 | 0 to 2000 ns | 255 to 958 ns |
| Gate drive of either power switch after the rectifier phase, cases 1 to 3 | at most 0.6 V | 1.1 mV or less |
| Gate drive of either power switch from en rising to ready, case 4 | at most 0.6 V | 0.7 mV or less |

Three faults are planted as patches under tests/faults/ and caught by signoff's faults check in the run above: the bias without its start-up device (caught by startup), the hold-timer resistor at half its length (t_hold 417 ns at typ, caught by hold_time_typ), and the NMOS-off sense taken ahead of its delay in the dead-time interlock (0.65 ns at fast_cold from gn off to gp on, caught by dead_time). The core's configuration carries the layout fault, the replica drains strapped to out, which LVS catches, and the wide fault, the output stage's wide port tied to vss in linear_stage.spice, which bandwidth_wide_extracted catches (12.95 MHz at slow_hot).

Against the run of commit 6a18b35, 2026-12-21, the OTA's cascode NMOS row has a substrate tie at each end (doc/failures/layout-substrate-ties.md), which moves the OTA's wiring and its extracted capacitance. Side by side on the merged extractions of commit 0722a69, whose circuits are those of 6a18b35, and of 50a43b0 (`signoff sim signoff/hilotrack.toml loop_gain closed_loop --corner ... --at rload=22,220 --at wide=0,1 --samples 0` in each), the phase margins fall by at most 0.05 degrees, and the 1-dB bandwidths into 22 ohm rise by at most 0.04 MHz and the peaking by at most 0.004 dB, in both ranges. The share, error, efficiency, f_sw, ripple, band without mismatch, driver, t_hold, start-up, quiescent and range-change figures of the two clean-clone runs agree to their last printed digit, and the lowest out in power-down is -0.019 V against -0.020 V. Magic now lists the OTA's devices in another order, so the mismatch samples take other draws: the band's 20 samples at slow_cold span 10.05 to 10.94 mA as before, with their centres within -1.08 to 0.86 mA, the offset spans -9.2 to 9.2 mV (-8.7 to 9.2 before) and the class-AB idle current 3.64 to 4.41 mA (3.72 to 4.33 before), 0.03 mA inside its 3.61 mA limit. Of the model's figures in the datasheet, the error at typ reads 16.2 against 16.1 mV, the ripple at slow_hot 8.5 against 8.4 mV and the output noise 95.5 and 110 against 95.6 and 111 uV rms at typ and slow_hot; the others agree to their last digit.

The drawn core changes little against its schematic. Schematic figures are from `signoff sim signoff/hilotrack.toml BENCH --corner ... --samples 0 --schematic` on commit 1d8954b, before the second range, and the extracted figures beside them from that commit's clean-clone run:

| Figure | Schematic | Extracted |
|---|---|---|
| 1-dB bandwidth, slow_hot to fast_cold (MHz) | 12.7 to 32.0 | 13.0 to 33.4 |
| Phase margin, lowest of both loads and every corner (deg) | 62.8 | 60.6 |
| Phase margin with no load, lowest corner (deg) | 58.3 | 54.0 |
| Closed-loop peaking at 220 ohm, highest corner (dB) | 0.56 | 0.39 |
| Tracking error at typ (mV) | 18.7 | 17.8 |
| Efficiency at typ (%) | 54.0 | 53.8 |
| Ripple at typ (mV) | 6.1 | 5.6 |

The crossings of process, supply, temperature and passives that the locked corners leave out are run by `make crossed-corners` on the extracted core (runs/crossed_corners.txt, 36 runs at seven crossings, on the circuits of commit 1d8954b, first range only). The loop holds at every crossing: 59.6 degrees at 220 ohm, 52.1 degrees with no load, 0.53 dB of peaking and 13.4 MHz of bandwidth at worst. Every other row holds at every crossing, one of them by a hair. The forced pulse is 40.06 ns against 40 ns at ss, 3.0 V, 85 C with bcs passives (39.79 ns before the driver lost 14 transistors, doc/failures/driver-forced-pulse-supply.md). The hysteresis band spans 9.49 to 13.06 mA over the crossings without mismatch, inside the 25% window (13.948 mA at ss, 3.0 V, -40 C with bcs passives before the reference was drawn from the I_h unit, doc/failures/band-crossing-edge.md). The record also shows the hold_time rows missed at every crossing, because each of them holds t_hold inside the plateau of one locked corner and `signoff sim` judges all five at a crossing. t_hold spans 662 to 1002 ns over the crossings, and the model's plateau was not run there.

### Sense chain over the output range

The trip points were read with the hysteresis bench at env 0.125, 0.625 and 1.125 V (out at 0.25, 1.25 and 2.25 V) at the five corners without mismatch (runs/hysteresis_corners.txt, `make hysteresis-corners` on commit 856695f) and at the seven crossings (runs/crossed_corners.txt). Each trip point stays within 1.62% of its value at 1.25 V at every corner and crossing, the largest at fast_hot. About 1.1% of that is the divider's 62 uA/V, which the output devices carry and the bench does not count as load current. The old diode-cascode drains moved the lower trip point by 10% (finding H3).

The replica drains were swept from -50 to +100 mA of load current at the same three levels and every corner (runs/replica_drains.txt, `make replica-drains`). Both drains stay within 3.6 mV of out wherever the trip points lie (load current within 10 mA), dn follows out within 10 mV over the whole 50 mA sink range, and dp over the whole 100 mA source range from out = 1.25 V up. At out = 0.25 V dp follows only up to 36 to 48 mA, because the PMOS replica current and I_h flow through the 1 kohm sense resistor and its drop reaches out (K1 in doc/design_review.rst, listed in signoff/pending as replica_drain_range). A 22 ohm PA draws 11 mA at 0.25 V.

### Second range

wide high selects the linear stage's range for 10 MHz channels. Both stack feeds of the class-AB control are doubled by switched copies, which raises the idle current from 4.10 to 10.25 mA at typ (linear_dc, no mismatch) and the output pole with it, and 0.23 pF of each 0.86 pF Miller capacitor is switched out. The zero resistors stay at 2.1 kohm, the best of 1.7, 2.1 and 2.6 kohm with wide high and the switches drawn. The OTA is unchanged, because a larger OTA gm kept the true margin at 220 ohm near 30 degrees whatever the Miller capacitor (W1 in doc/design_review.rst). A transmission gate joins the switched plate to out, so its capacitance loads out and not the gate, and a pair of weak always-on devices holds the plate at out while it is switched out (doc/failures/wide-miller-switch.md). The buck, the comparator band and t_hold are the same in both ranges.

The two ranges at every corner, from the run of the Results section (merged extraction) and, for the overshoot, from runs/small_step.txt (`make small-step` on the same circuits). Limits of the second range are rows of the project's own: at least 20 MHz of bandwidth, 50 degrees at 22 and 220 ohm, 45 degrees with the 20 pF alone, at most 2 dB of peaking and 16 mA of quiescent current at typ. The overshoot is that of a 40 mV step at out with 1 ns edges, on the linear stage alone, and has no row. The bandwidths, margins and peaking are taken at 0.625 V in. With 0.125 V in the second range's 1-dB bandwidth is below 20 MHz at slow_hot, so its 20 MHz row fails there (listed in signoff/pending as bandwidth_wide_low_level).

| Figure | Range | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| 1-dB bandwidth, 22 ohm, 0.625 V in (MHz) | first | 20.2 | 18.6 | 13.0 | 33.3 | 22.8 |
| | second | 34.7 | 29.9 | 22.6 | 54.2 | 40.8 |
| 1-dB bandwidth, Magic's own extraction, 0.625 V in (MHz) | first | 20.2 | 18.6 | 12.9 | 33.3 | 22.8 |
| | second | 34.7 | 29.9 | 22.6 | 54.2 | 40.8 |
| Phase margin, 22 ohm (deg) | first | 79.0 | 83.4 | 82.2 | 75.4 | 75.1 |
| | second | 74.4 | 79.4 | 77.6 | 71.1 | 69.6 |
| Phase margin, 220 ohm (deg) | first | 68.5 | 73.8 | 72.1 | 65.6 | 60.8 |
| | second | 63.5 | 67.2 | 66.6 | 60.7 | 56.6 |
| Phase margin, 20 pF alone (deg) | first | 60.3 | 59.7 | 61.9 | 59.9 | 54.2 |
| | second | 57.4 | 57.1 | 59.3 | 56.0 | 51.8 |
| Peaking, 220 ohm (dB) | first | 0.01 | 0.00 | 0.00 | 0.21 | 0.39 |
| | second | 0.12 | 0.00 | 0.00 | 0.49 | 0.82 |
| Peaking, 220 ohm, Magic's own extraction (dB) | first | 0.01 | 0.00 | 0.00 | 0.21 | 0.40 |
| | second | 0.12 | 0.00 | 0.00 | 0.49 | 0.82 |
| Overshoot of a 40 mV step, 220 ohm (%) | first | 2.1 | 0.8 | 0.9 | 6.0 | 8.5 |
| | second | 5.9 | 1.9 | 1.5 | 11.1 | 13.0 |
| Overshoot of a 40 mV step, 20 pF alone (%) | first | 11.6 | 6.8 | 8.1 | 14.2 | 18.3 |
| | second | 13.5 | 9.1 | 9.4 | 17.5 | 20.3 |
| Quiescent current, no load, 0.625 V in (mA) | first | 6.59 | | | | |
| | second | 12.56 | | | | |

The overshoot follows the margins, as a second-order loop's does: the least margin (fast_hot, the 20 pF alone) gives the largest overshoot in both ranges, and the overshoot of the first range agrees with the 8.1 and 17.9% at fast_hot that a step bench of the same kind read on commit 2d3ebc8.

The range change is run on the linear stage with its replica, the 22 ohm load returned to 1.25 V and 0.625 + 0.5 sin(2 pi 1 MHz t) at env, with wide raised at the envelope's falling zero crossing and lowered at its rising one (benches/range_change.sp). The peak of |out - 2 env| is 31.2 mV within 1 us of the rising edge and 49.1 mV within 1 us of the falling one, against 150 mV, and 23.0 and 31.8 mV over the microsecond after that, against 50 mV. Over one period before any edge it is 31.8 mV, the first range's own error on this sine with the linear stage alone, so the falling edge raises the largest error by at most 17 mV, and the microsecond after either edge reads no more than the steady error. Both rows are met at typ.

The sense chain and the power-down sequence do not depend on the range. With wide high the hysteresis band reads within 0.3% of its first-range value at typ, slow_cold and fast_cold, and each trip point at out 0.25 and 2.25 V stays within 1.53% of its value at 1.25 V (1.32% with wide low), although the replicas' idle current rises from 21 to 51 uA. The four power_down cases at typ with wide high meet every row of theirs (out between -0.002 V and 1.05 V below vdd, 0.012 to 0.015 mA left, active falling 0.48 to 2.57 us after en). These runs are `signoff sim signoff/hilotrack.toml hysteresis|power_down --corner ... --samples 0 --at wide=0,1` on the circuits of 6a18b35 and are not in CI.

With the output stage's wide port tied to vss in linear_stage.spice (tests/faults/wide_pin_on_vss.patch), the second range's bandwidth on Magic's own extraction reads 12.95 MHz at slow_hot and 18.6 MHz at slow_cold, and bandwidth_wide_extracted fails, which signoff's faults check confirms in the run above. The second range on the whole circuit (the 1 MHz sine, t_hold for both waveforms, the model and its efficiency ceiling) is not built yet and stands in signoff/pending as wide_whole_circuit.

## Stability of the linear stage

loop_gain breaks the loop between fb and the OTA's inverting input. Near crossover the divider (4 kohm with its 0.38 pF feed-forward capacitor) and the input pair's gate are both a few kilohms, so a voltage source at that point alone reads the loop gain wrong. The bench runs one AC analysis with a voltage injected there, Tv = -v(fb)/v(inn), and one with a current injected into the OTA input, Ti as the current that flows on into the divider over the current into the gate. It combines them as T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's voltage and current injection), and repeats both with the 20 pF alone for pm_noload_deg. tests/test_loop_gain.py runs the bench's analysis on a loop of known gain, where the voltage injection alone reads 15 degrees high.

The single injection read the margin 30 to 40 degrees high at 220 ohm. On the circuits of commit 6fd24e0, at fast_hot and 220 ohm, the old bench read 65.3 degrees, which is the figure that was signed off, and the new one reads 31.2 degrees. After the re-compensation the new bench reads 60.7 degrees there, and the voltage injection alone would read 110 degrees. The closed loop agrees with the new figure. The peak that T predicts for the closed loop, T/(1 + T), is set beside the peak that closed_loop reads at 220 ohm:

| Circuit | Corner | Margin at 220 ohm (deg) | Predicted peak (dB) | Closed-loop peak (dB) |
|---|---|---|---|---|
| commit 6fd24e0 | typ | 36.8 | 4.22 | 4.02 |
| commit 6fd24e0 | fast_hot | 31.2 | 5.58 | 5.67 |
| re-compensated | typ | 68.4 | 0.03 | 0.01 |
| re-compensated | fast_hot | 60.7 | 0.34 | 0.39 |

The rows for 6fd24e0 are from `signoff sim signoff/hilotrack.toml loop_gain|closed_loop --corner typ,fast_hot --at rload=220 --samples 0` with the new benches on that commit's extracted core, and the re-compensated rows are from the run of the Results section. The re-compensation (doc/failures/single-injection-phase-margin.md) raised the class-AB idle current from 2.5 to 4.1 mA, which moves the output pole up, and set the Miller capacitors to 0.86 pF with 2.1 kohm zero resistors. It cost 1.45 mA of quiescent current and about a point of efficiency, and the 1-dB bandwidth at slow_hot fell from 16.6 to 13.0 MHz.

## Running

`signoff` is the project's sign-off tool and must be installed on the machine. It judges the figures against the locked rows in signoff/hilotrack.limits.toml and signoff/hilotrack_core.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending, which is not a sign-off.

The main job runs the whole circuit on the test waveform at typ and prints its figures:

    make extracted tracking

The test command runs the unit tests of the project's own measurements, draws the core and checks each part of its NMOS diffusions for its latch-up distance, extracts the core, then runs `signoff run` on both configurations, and prints the analysis time of every run and the open items:

    make check

Three unit tests are listed misses, kept as expected failures that do not fail the run: over the 4 us window the ripple measure reads a 7.3 MHz test tone 4.2 mV against 4 mV, because a tone with no whole number of cycles in the window leaks into the fit of the envelope harmonics (tests/test_tracking_figures.py). The same tests with a 7.25 MHz tone, 29 cycles in the window, read it within 0.5%.

The flow also needs ngspice 45, Magic and netgen (which signoff runs), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, pytest, gdstk and matplotlib, GNU make, and git (a unit test applies a planted patch with `git apply`). `.ci/run` installs the Python and Debian packages and calls `make check`.

| Target | What it does | Result |
|---|---|---|
| `make layout` | GDS of the four core cells from layout/core.py, then layout/latchup.py on each, which fails on any part of N+Activ outside the n-wells beyond 20 um of a substrate tie | build/layout/ |
| `make extracted` | Magic's netlists through `signoff extract`, and the same with each array's fingers merged (layout/merge.py) | build/extracted/, build/merged/ |
| `make picture` | PNG of the drawn core ($PYTHON_EXE with the klayout module) | doc/core_layout.png |
| `make hysteresis-corners` | hysteresis bench at the five corners without mismatch, at env 0.625, 0.125 and 1.125 V | runs/hysteresis_corners.txt |
| `make small-step` | a 40 mV step at out on the linear stage at the five corners, in both ranges, at 220 ohm and with the 20 pF alone | runs/small_step.txt |
| `make replica-drains` | dp and dn against out over -50 to +100 mA of load current at env 0.125, 0.625 and 1.125 V and the five corners | runs/replica_drains.txt |
| `make crossed-corners` | each block's shortest bench at seven crossings of process, supply, temperature and passives, outside CI | runs/crossed_corners.txt |
| `make sizing` | gm/ID and inverter-chain delay tables from the kit | sizing/tables/ |
| `make thold-sweep` | the model at each corner with t_hold moved 10% each way, and the edges of its f_sw plateau | runs/thold_sweep.txt |
| `make lte-piece` | the model and the whole circuit at typ on 20 us of the LTE envelope | runs/lte_piece.txt |

## CI time

`.ci/run` on a clean clone of commit 50a43b0, the run of the Results section, took 29 minutes 10 s of wall time on 8 cores: 254 s for the core configuration's spec check, 1,293 s for the whole-circuit spec check and 157 s for its three faults, with 8,856 s of whole-circuit and 812 s of core analysis, about 81 minutes a core on 2 cores at the same speed. The rest of this section tells of older runs.

`.ci/run` on a clean clone of commit 6a18b35 took 46 minutes 53 s of wall time on 8 cores: 362 s for the core configuration's spec check, 2,167 s for the whole-circuit spec check and 226 s for its three faults. The machine ran about 2.8 times slower than for the run of 1d8954b (14 minutes 20 s), earlier the same day. The hold and dead_time runs, whose circuits did not change, took 655 and 375 s against 236 and 152 s, and the whole-circuit analysis came to 14,790 s against 4,584 s. Side by side on this machine, the tracking deck at typ took 381 s on the circuits of 6a18b35 and 363 s on those of 6aae20d, which differ only in the second range's devices, so those cost about 5% of a whole-circuit run. A second clean-clone `.ci/run`, of commit 5634e39, whose changes since 6a18b35 are documents, plots, plot code with its tests, signoff/pending and comments in circuits/output_stage.spice and two benches, took 49 minutes 25 s with the same verdicts and figures (core spec check 334 s, whole-circuit spec check 2,296 s, faults 281 s, 15,674 s of whole-circuit and 1,076 s of core analysis; the second range's runs 384 s and 108 s). Only times taken side by side compare closely. Analysis time of the runs of the spec checks of 6a18b35, as `make check` prints it:

| Runs | Count | Sum, 6a18b35 (s) | One run, 1d8954b (s) | Sum, 1d8954b (s) | Sum, e4dde4b (s) |
|---|---|---|---|---|---|
| model, block benches and one tracking run at each corner | 25 | 4063 | 3 to 196 | 1273 | 1016 |
| power_down, four cases at each corner | 20 | 2855 | 40 to 89 | 1057 | 968 |
| tracking, five corners and the 250 kHz case | 6 | 3236 | 125 to 187 | 939 | 786 |
| lte, block benches at each corner | 20 | 1494 | 3 to 41 | 446 | 365 |
| hysteresis, 20 samples and the two trip-point runs | 22 | 1211 | 12 to 18 | 300 | 231 |
| hold, seven cases | 7 | 655 | 25 to 42 | 236 | 249 |
| dead_time, 20 samples | 20 | 375 | 7 to 8 | 152 | 180 |
| quiescent | 1 | 201 | 65 | 65 | 46 |
| linear_dc, 20 samples | 20 | 187 | 3 to 4 | 66 | 43 |
| closed_loop, loop_gain and startup | 25 | 179 | 1 to 4 | 51 | 32 |
| closed_loop and loop_gain with wide high, 22 and 220 ohm at each corner | 20 | 131 | | | |
| quiescent with wide high | 1 | 163 | | | |
| range_change | 1 | 40 | | | |
| total, whole circuit | | 14,790 | | 4,584 | 3,915 |
| core configuration, closed_loop and hysteresis on Magic's own extraction | 15 | 1060 | 2 to 61 | 305 | about 30, closed_loop alone |
| core configuration, closed_loop with wide high | 10 | 121 | | | |

The second range's runs add 334 s of whole-circuit and 121 s of core analysis, 2.8% of the total, and the wide fault reruns the core's closed_loop at the five corners (25 s of the core's faults check). At the speed of the 1d8954b run that is about 160 s.

The new sense chain costs in three ways. Every whole-circuit run evaluates more devices: the merged netlist holds 384 MOS devices against 321, because replica_sense went from 27 to 89 (57 of its own and 32 strip-end dummies with gate, drain and source on one net). Side by side, 1 us of the tracking deck at typ took 33.5 s against 26.3 s for the circuits of e4dde4b, with the same 12,941 against 12,935 Newton iterations, 24% more matrix load time and 55% more factor time. The model and lte benches run the hysteresis deck at three output levels for the model's trip points, one run of three passes against one pass before. The core configuration runs the hysteresis deck at the five corners on Magic's netlists, with its slow windows narrowed to 4.0 to 7.5 mA, which shortened each of those runs by about a third (48 to 61 s in the run of 1d8954b, 74 to 89 s with the full windows in an earlier run of the five corners). On 2 cores the analysis of the 1d8954b run comes to about 41 minutes a core, and that of the 6a18b35 run to about 133 minutes a core, over the 120 minute bound, so a 2-core machine as slow as the one of the 6a18b35 run would not finish CI in time. The second range on the whole circuit will add two 1 MHz tracking runs at slow_hot and fast_hot and the model bench at typ in the wide range, about 550 s of analysis at the speed of the 1d8954b run, and three more corners of the 1 MHz run in a make target.

The levers of the work that shortened CI were measured one at a time on this machine, on the circuits of commit e4dde4b, alone or side by side:

| Lever | Measured | Figures | Kept |
|---|---|---|---|
| Tracking deck starts near steady state and runs 8 us, saving five vectors | at typ 155 to 94 s alone in the morning and 206 to 153 s side by side later, 238 to 306 s against 161 to 191 s at the other corners side by side | within 0.1 mV, 0.05 points and 0.2 points of share, f_sw equal (table below) | yes |
| Hysteresis deck starts from its operating point, ramps 1 mA/us through windows and 20 mA/us between, 13.2 us | 38.3 to 10.6 s at typ and 854 to 286 s over its 25 runs, both beside other work | band 0.5 to 0.9% lower, the old ramp's delay error (J1 in doc/design_review.rst) | yes |
| Hysteresis deck with uic and .ic on out and active | 4,025 accepted and 3,713 rejected points in its first 1.5 us, against 309 from the operating point | | no |
| Quiescent deck starts near steady state and averages over whole cycles, 2.6 us | 224 to 53 s at typ | 6.491 to 6.512 mA (J2) | yes |
| Linear-response deck starts with the supply on and ramps at 1.5 us, 4.8 us | 34.5 to 22.9 s at typ, 36 to 42 s against 31 to 36 s at the other corners side by side | output error table within 0.01 mV and 0.1 nH | yes |
| power_down cases 1 and 4 end 1.2 us after active falls and 0.4 us after ready rises | 3.0 of 59 us of simulated time over the 20 cases, 10% fewer iterations in slow_cold case 1; the time saved is below the load noise | residual up to 1.0 uA higher, every other figure within its last digit | yes |
| power_down cases 2 and 3 shorter | not run, because out's lowest point comes 2.18 us into fast_cold case 3 | | no |
| itl4 = 30 in power_down | the same time points and iterations | | no |
| switch_driver with the same logic in 241 MOS devices, not 255 | about 3% of the devices of a whole-circuit run, below the load noise | t_hold -0.2 to -0.3 ns, forced pulse +0.14 to +0.28 ns, every other driver and power-down figure within its resolution | yes |
| switch_driver with 8 more devices merged (cmp buffer, rectifier-end latches, power-down latch as active_b) | | driver delay +0.22 ns, active_lag up to 219 ns, out up to 181 mV or out in case 4 by 2.5 mV | no |
| Merged core without the 31 dummies whose terminals share one net (194 to 163 MOS) | the same time points, 6% of the device evaluations | nominal figures identical, but other mismatch draws fail class_ab_idle (J3) | no |
| Earlier: a 10 ns step ceiling, reltol = 1e-3, KLU | stops with timestep too small, KLU 6% (G2) | | no |

The figures of the old tracking deck, 12 us from zero with its windows at 8 to 12 us, against the new one on the circuits of commit e4dde4b. The old deck was run with `signoff sim signoff/hilotrack.toml tracking --corner ... --samples 0` from a checkout of e4dde4b with benches/tracking.sp and benches/tracking_figures.py of 2d3ebc8, and the new figures are those of the clean-clone run of e4dde4b:

| Run | Error (mV), 12 us / 8 us | Efficiency (%) | f_sw (MHz) | Buck share (%) | Ripple (mV) |
|---|---|---|---|---|---|
| typ | 17.78 / 17.78 | 54.09 / 54.09 | 1.0 / 1.0 | 69.26 / 69.39 | 5.64 / 5.64 |
| slow_cold | 16.94 / 16.95 | 58.60 / 58.62 | 1.0 / 1.0 | 61.09 / 61.30 | 5.33 / 5.34 |
| slow_hot | 24.66 / 24.67 | 59.02 / 59.03 | 1.0 / 1.0 | 60.80 / 60.97 | 8.93 / 8.93 |
| fast_cold | 11.96 / 11.89 | 49.55 / 49.62 | 1.5 / 1.5 | 79.27 / 79.31 | 3.19 / 3.19 |
| fast_hot | 17.99 / 17.91 | 49.93 / 49.91 | 1.5 / 1.5 | 78.86 / 78.92 | 5.72 / 5.72 |
| typ, 250 kHz | 9.81 / 9.68 | 54.06 / 54.04 | 1.0 / 1.0 | 71.87 / 71.87 | 3.63 / 3.63 |

The share moves by up to 0.21 points, a little over its resolution, because the old run's inductor was still settling in its window: over 8 to 10 us and 10 to 12 us the old run reads 60.95 and 61.23% at slow_cold, and the new run 61.30 and 61.31% over 4 to 6 us and 6 to 8 us. At the fast corners the new run's first envelope period still reads 0.26 to 0.27 points under its second, because their mean inductor current is above the 35 mA that the deck starts from.

The model and lte benches run their block benches for themselves, because benches share no results, and the lte bench also simulates 1 ms of the envelope in Python at each corner (about 5 s), which ngspice's analysis time does not count.

## Configurations

| File | Kind | What it judges |
|---|---|---|
| signoff/hilotrack.toml | models | every locked row of the whole circuit at the five corners, the project's own rows and the bias fault. ota, output_stage, replica_sense and comparator are simulated from build/merged |
| signoff/hilotrack_core.toml | analog | DRC and LVS of the four drawn cells, the 1-dB bandwidth and the peaking at 220 ohm in both ranges and the hysteresis band on Magic's own extraction at the five corners, the layout fault and the wide fault |

Magic extracts one transistor per finger (1,086 in the four cells, against 157 in the schematics). layout/merge.py writes identical fingers back as one device with m copies, which keeps every capacitor and leaves 283 transistors, 126 of them strip-end dummies with gate, drain and source on one net. The 36 dummies whose four terminals share one net stay in, although they carry no current and no charge, because each takes a mismatch draw and leaving them out changes which draws the other devices get (doc/failures/class-ab-idle-spread.md). signoff accepts these netlists through its `extracted` key. The rows of the core configuration are judged on Magic's own netlists.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuits/ota.spice | PMOS-input folded cascode, 650 uA tail into a 320/0.9 um pair, 92 uA folded branches, floating class-AB copy in the summing branch |
| output_stage | circuits/output_stage.spice | 1.2 mm PMOS and 0.6 mm NMOS output devices in 200 fingers each, with one finger of each (the replicas) brought out as dp and dn, translinear class-AB control for 4.1 mA idle (10.3 mA with wide high, both stack feeds doubled by switched copies), 0.63 pF Miller capacitors with 2.1 kohm zero resistors and a further 0.23 pF on each that a transmission gate joins to out with wide low, 8k/8k divider with a 0.38 pF feed-forward capacitor |
| replica_sense | circuits/replica_sense.spice | each replica drain held at out by a rail-to-rail amplifier around a pass device (NMOS from dp into the sense resistor, PMOS from R1 into dn), 1 pF Miller capacitors with 10 kohm zero resistors, the NMOS replica current copied from R1 onto R2 by a common-gate pair at the top rail, 1 kohm to vss on each side |
| comparator | circuits/comparator.spice | PMOS pair with a cross-coupled load at 0.8 of its diodes, I_h = (6 + code) units of 1.4 um against a reference of seven units (28 uA at mid-code), steered into sense or sref by cmp |
| switch_driver | circuits/switch_driver.spice | hold timer (t_hold 820 ns at typ) with restart on every output edge, forced pulse timed by an rppd and cap_cmim ramp against vdd/2, dead-time interlock, tapered chains, 8.4 mm PMOS and 2.0 mm NMOS switches, power-down sequence with one-shot rectifiers, zero-current detection and an 8 us timer |
| bias | circuits/bias.spice | beta multiplier plus V_GS/R leg, start-up, ready after the currents settle, five 20 uA sinks (19.3 uA for the comparator, which centres the band over the corners) |
| linear_stage, hilotrack | circuits/linear_stage.spice, circuits/hilotrack.spice | wiring levels |

The pins of the top level are env, out, lx, en, wide, trim2, trim1, trim0, vdd and vss. trim[2:0] sets I_h from 0.6 to 1.3 times its mid-code value in steps of 0.1. wide selects the linear stage's range: low for 5 MHz channels, high for 10 MHz channels. The design has no synthesised logic, because the specification asks for none. The driver's gates are transistor-level and are judged by the hold, dead_time and power_down benches.

## Layout

layout/core.py holds a device table and a floorplan for each cell, and layout/draw.py the device, guard-ring, array and wiring code. Devices are drawn from the kit's layer rules, placed in rows of diffusion strips and wired net by net.

- The output arrays are two-finger units in three rows. The replica is one finger of a unit in the middle of the middle row, with the same poly bus, gate strap and neighbours as every other finger. Only its drain metal differs.
- The OTA's input pair is common-centroid over two rows with dummies, each row cut in two by an n-well tie to keep its middle within the latch-up distance, and its folding sinks and summing mirror are interleaved.
- The comparator's input pair is common-centroid over two rows, and its four load devices share one centroid in 0.8 um fingers. The I_h units and the seven units of their reference share two rows of 1.4 um fingers, on either side of the tail.
- In replica_sense each amplifier's mirror diodes sit beside their copies in drain-sharing pairs, its input pairs are ABBA strips, and R1 and R2 are interleaved in two segments each.
- The second range's switches and hold devices sit in a row of their own in each well group, and the switched Miller capacitors in a row below the fixed ones. The devices on the switched plate have no end dummies, whose gates would load the plate.
- Every strip ends in a shorted dummy. NMOS groups have a substrate ring and PMOS groups an n-well ring, with well ties at both ends of every row. The OTA's cascode NMOS row, which lies in the middle of its group, has a substrate tie at each end.
- The kit's rule LU.b bounds the distance from any part of N+Activ outside the n-wells to a substrate tie at 20 um, but the kit's main deck, which signoff runs, flags a diffusion shape only when the whole shape lies beyond it, and the kit's maximal deck, which signoff also runs, has no LU.b (its LU.a judges each part of P+Activ in an n-well). layout/latchup.py reads LU.b as written: it grows every substrate tie by 20 um with round corners and reports what is left of the NMOS diffusions outside them. `make layout` runs it on the four cells, and it finds nothing in them. tests/test_latchup.py gives it known answers, a missing and a garbled GDS, and the OTA drawn without the cascode row's ties (tests/faults/ota_cascode_row_ties.patch), where it finds two parts at (34.76, 23.18) and (42.9, 23.18) um.

![drawn core](doc/core_layout.png)

The picture is made by layout/picture.py (`make picture`) from the GDS of `make layout`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| tracking | benches/tracking.sp with benches/tracking_figures.py | error_mv, efficiency_pct, fsw_mhz, share_pct, ripple_mv; fenv sets the envelope and tmax the step ceiling |
| hysteresis | benches/hysteresis.sp | band_ma, band_ok, band_up_ma and band_down_ma at env_dc (0.625 V unless set); away from 0.625 V also trip_up_shift_pct and trip_down_shift_pct against a second run at 0.625 V, and with env_also set also_up_ma and also_down_ma at that level |
| closed_loop | benches/closed_loop.sp | bw1db_mhz and peaking_db into rload (22 ohm unless set), and the gain in dB against frequency in closed_loop.dat |
| loop_gain | benches/loop_gain.sp | pm_deg and ugf_mhz into rload by voltage and current injection, pm_noload_deg with the 20 pF alone, pm_single_deg from the voltage injection alone, peak_predicted_db of the closed loop |
| quiescent | benches/quiescent.sp | idd_ma |
| startup | benches/startup.sp | time_us for an enable step, 10 us and 1 ms supply ramps and a zero-current operating point |
| hold | benches/hold.sp | thold_ns, pulse_ns, spacing_ns, restart_error_pct, dead_time_ns, delay_ns |
| linear_dc | benches/linear_dc.sp | offset_mv, idle_ma, offsets at both ends of the input range |
| dead_time | benches/dead_time.sp | dead_time_ns at one cmp edge each way, short enough for mismatch samples |
| replica_drains (runs/model_runs.toml) | benches/replica_drains.sp | dp_follows_ma and dn_follows_ma, the source and sink currents up to which each drain stays within 10 mV of out, and dp_trip_error_mv and dn_trip_error_mv within 10 mA of zero, at env_dc |
| range_change | benches/range_change.sp | range_peak_mv and range_settled_mv, the peak of out - 2 env within 1 us of each wide edge and over the next 1 us, on the 1 MHz sine into 22 ohm, each edge and a reference window with no edge |
| small_step (runs/model_runs.toml) | benches/small_step.sp | overshoot_pct, rise_ns and settle_ns of a 40 mV step at out into rload (220 ohm unless set, 1e12 for the 20 pF alone) |
| power_down | benches/power_down.sp | out_min_v and out_to_vdd_v in every case, residual_ma, active_fall_us, active_lag_ns and late_drive_v when en falls at the peak inductor current with 22 ohm (case 1) or at either band edge with no load (cases 2 and 3), early_drive_v when en rises with no load (case 4) |

Every bench of the linear stage or the whole circuit drives wide from a source through 1 kohm, low unless the bench's parameter wide is 1. range_change drives it with 1 ns edges: up at the envelope's falling zero crossing at 1.5 us and down at the rising one at 4 us, away from the sine's peaks. small_step takes a 0.1 ns step ceiling, because the rise lasts only 2 to 3 ns and a 0.5 ns ceiling read the overshoot 2 points high.

The ripple is taken as the largest deviation of out - 2 env from its fit by the DC term and the first three envelope harmonics, over 4 to 8 us. The transient benches of the whole circuit (tracking, quiescent, power_down) start near their steady state: the supply on, en high (low in power_down case 4), the bias ready timer charged, out at twice the envelope and the inductor at about its current at that instant. They run from zero with uic, so no DC operating point of the driver's latches is solved, and the driver switches within 0.1 us. The tracking run starts with 35 mA in the inductor (33.6 mA at typ at the start of an envelope period), takes the error from 4 us and the other figures over 4 to 8 us, and ends at 8 us. power_down case 1 ends 1.2 us after active falls and case 4 0.4 us after ready rises. The bias's start from zero, on supply ramps and an enable step, is judged by the startup bench, and the whole circuit's start on en rising by power_down case 4. Steps are held short, because a Newton iterate far from the solution can carry a NaN out of the kit's PSP model and stop the run (doc/failures/bench-timestep-collapse.md). The tracking and power_down decks have a 0.7 ns step ceiling and 0.5 ns for the 250 kHz case, the quiescent deck 1 ns, and the hysteresis deck 5 ns with first-order integration.

The hysteresis deck starts from its operating point at -10 mA, where cmp can only be low, and ramps the load current at 20 mA/us between two windows (2.5 to 8.5 mA and -8.5 to -2.5 mA), through which it ramps at 1 mA/us. A trip point outside its window, or within 200 ns of the window opening, fails the run. The windows hold every band from 8.4 to 14.0 mA whose centre is within 1.5 mA of zero (the 20 samples at slow_cold centre within -0.84 to 0.78 mA), so a sample far outside the row's window fails the row outright instead of counting as one of the 20. The sense chain's delay of about 50 to 57 ns (the comparator and the replica drain loops, from the band at 0.5, 1 and 2 mA/us at typ, slow_hot and fast_cold) widens the band by 0.10 to 0.11 mA at that slope, about 1% of 11.2 mA. Away from env_dc = 0.625 V the deck runs a second time at 0.625 V for the reference of each trip point, and with env_also set it runs a level between the two, so that the model gets three levels from one run. The band_corners row of the core configuration narrows the slow windows to 4.0 to 7.5 mA either way, because without mismatch the trip points lie within 4.9 to 6.5 mA. The quiescent deck averages the supply current over whole switching cycles, from the first rising edge of lx after 0.5 us to the last one, because a fixed window over the idle switching at about 1 MHz read up to 0.04 mA off.

## Model

model/hilotrack_model.py is a time-step model of the whole circuit on a 1 ns grid. It carries:

- the inductor current between the comparator's two trip points, taken at the output level from a table at 0.25, 1.25 and 2.25 V, with the driver delay, the hold-time limit and the forced pulse, and a timer that restarts on every edge of the driver state
- the power switches as their on-resistances, and the inductor as 56 uH with 17.6 ohm
- the linear stage as its gain and a first-order lag, plus an output error that depends on the linear stage's current, the static error and an inductance, both read against that current, so the class-AB crossover enters as it is measured
- the supply current as the class-AB PMOS current (with the product of the two output currents held at the idle current squared), the PMOS switch current, the charge of one switching cycle at each turn-on, and the rest of the quiescent current

Its figures are taken by the functions of benches/tracking_figures.py, so the model and the transistors are measured the same way. f_sw is the count of rising edges of lx over 4 to 8 us, two whole envelope periods, on both sides, and the model starts with the tracking deck's inductor current. The switching locks to the envelope, so this count is exact, and a model on the wrong plateau misses by 25% or more. The output noise is an estimate from .noise of the linear stage, integrated from 1 kHz to 20 MHz. The ngspice devices are silent in a transient, so the switching adds nothing to it.

The model takes its parameters at each corner from block benches that it runs itself through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (model/bench.py):

| Parameter | Bench |
|---|---|
| trip points of the comparator at out 0.25, 1.25 and 2.25 V | benches/hysteresis.sp at env_dc 0.125 V with env_also 1.125 V: band_up_ma, band_down_ma, also_up_ma, also_down_ma, and the shifts that give the trip points at 0.625 V |
| t_hold, forced pulse, driver delay, switch resistances, charge of one cycle, driver current | benches/hold.sp |
| class-AB idle current | benches/linear_dc.sp |
| gain, lag, output error against current, supply current at rest, output noise | benches/linear_response.sp |

The output error table comes from a current ramp of 100 mA/us each way between -50 and 90 mA. At fast_cold an operating point and an AC point at 1 MHz for each current gave the same table within 0.1 nH and 0.05 mV at the ten currents where the operating point converged, and failed at the others. The bias block is counted in the supply current of linear_response and again in the driver current of hold, about 0.2 mA. The body diode in the dead time, the comparator's own delay and the 50 ohm source are left out.

| Command bench | What it runs | Figures |
|---|---|---|
| model | block benches, the model on the test waveform, and benches/tracking.sp at the same corner | fsw_error_pct, the model's error_mv, efficiency_pct, fsw_mhz, share_pct, ripple_mv and loss split, and the same with _transistor from the tracking run |
| lte | block benches and the model on 1 ms of the LTE envelope after 20 us to settle | efficiency_pct, fsw_mhz, error_mv, share_pct, loss split |
| thold_sweep (runs/model_runs.toml) | block benches and the model with t_hold moved 10% each way and the edges of the f_sw plateau found by bisection | fsw_90_mhz, fsw_100_mhz, fsw_110_mhz, plateau_low_ns, plateau_high_ns |
| lte_piece (runs/model_runs.toml) | block benches, the model and the whole circuit on 20 us of the LTE envelope at typ | the model's figures and the same with _transistor |

## Plots and the LTE envelope

The datasheet's plots are drawn from one signoff run folder:

    python3 doc/plots.py [RUN] [--out DIR] [--only NAME] [--made TEXT]

RUN defaults to build/signoff/hilotrack and the PNGs go to RUN/plots unless DIR is given. The script draws the tracking waveform at typ (tracking.png), efficiency and f_sw over the corners (efficiency_fsw.png), the closed-loop response of every corner into 22 and 220 ohm in each range (closed_loop.png, closed_loop_wide.png) and the LTE efficiency of the model (lte_efficiency.png). Each caption names the run folder, with TEXT beside it (the commit and date of the run), and says which blocks were simulated from the extracted layout and which from the schematic, as read from the cells.spice of the runs. A plot whose file or figure is missing fails with the path it read and leaves no PNG, and the command then exits with status 1. The LTE plot fails this way until the model gives lte.efficiency_pct.

tests/cases/lte_envelope.py synthesizes the LTE test envelope with a fixed seed. It is a 16QAM OFDM signal of a 5 MHz channel (300 subcarriers of 15 kHz, 512-point IFFT at 7.68 MHz, normal cyclic prefix), clipped to a PAR of 7 dB and mapped so that its zero is at 0.125 V and its peak at 1.125 V. A piece of it is written as a two-column PWL file for the XSPICE filesource of ngspice:

    python3 tests/cases/lte_envelope.py lte.pwl --duration 1e-4 --from 5e-4 --step 1e-9

A piece is cut from a record that starts at 0 s, and a record shorter than about 0.1 ms can peak below 7 dB, in which case the command fails.

## Documents

- doc/design_review.rst holds the findings of the plan review, of the review of the first whole circuit and of the review of the signed-off circuit, their fixes and the runs that cover them.
- doc/failures/ holds a short note for every design failure met so far.
- signoff/pending lists every row that is not met and every part that is not built yet.
