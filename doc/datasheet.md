# hilotrack datasheet

hilotrack is a hybrid envelope-tracking supply modulator for the PA of an LTE handset, on IHP SG13G2 with the 3.3 V devices. A linear stage with a gain of 2 drives the PA supply out from the envelope input env, and a buck carries most of the load current through an off-chip inductor from lx. The buck is switched by a hysteretic comparator on the linear stage's current, which is sensed by 1:200 replicas of the class-AB output devices, so no sense resistor sits in the load path. A hold-time limit in the driver keeps the switching near 1 MHz on fast envelopes. A pin wide switches the linear stage into a second range for 10 MHz channels by raising its class-AB idle current and switching out part of its Miller capacitance. Its 1-dB bandwidth is at least 20 MHz at every corner with 0.625 V in, but below 20 MHz at slow_hot with 0.125 V in, which misses the project's own 20 MHz row there.

## Block diagram

```
 env (50 ohm) --> [ota] --gp,gn--> [output_stage] ---------+---> out (PA supply)
                    ^                 |  | dp,dn            |
                    +------ fb -------+  v                  L 56 uH, 17.6 ohm (off chip)
                                   [replica_sense] --sense,sref--> [comparator] --cmp--> [switch_driver] --> lx
                                                        I_h <--/    ^ trim[2:0]           ^ en    | active
                             [bias] --reference currents, ready----------------------------+
                               ^--------------------------- active ------------------------ every block
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| env | input | envelope, 0.125 to 1.125 V, from a 50 ohm source |
| out | output | PA supply, twice env |
| lx | output | switching node of the buck, to the inductor |
| en | input | enable, active high, CMOS levels of vdd |
| wide | input | range of the linear stage, CMOS levels of vdd: low for 5 MHz channels, high for 10 MHz channels |
| trim2, trim1, trim0 | input | hysteresis band from 0.6 to 1.3 times mid-code in steps of 0.1, mid-code 100 |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |

## Operating conditions

| Item | Value |
|---|---|
| Supply vdd | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |
| Envelope env | 0.125 to 1.125 V, 50 ohm source |
| Load | PA of 22 ohm, with 20 pF of pad, bond and supply pin |
| Inductor | 56 uH with 17.6 ohm in series (Q of 20 at 1 MHz), from lx to out |
| Trim | mid-code 100, figures untrimmed |

## Enable and power-down

When en rises, the bias starts and the driver keeps both power switches off until the bias reports its currents settled, so the linear stage alone drives out at first. When en falls, the PMOS switch turns off, each switch then conducts once as a rectifier while the inductor empties, and every block stays active until lx has stayed inside the rails for about 200 ns. A timer ends the sequence by 8 us in any case.

## Performance

The extracted figures come from one `make check` run on a clean clone of commit 50a43b0, 2026-12-24, with wide low unless a row says otherwise. ota, output_stage, replica_sense and comparator are simulated there from their extraction with the fingers of each array merged, and switch_driver and bias from their schematics. The band at the five corners is taken on Magic's own extraction. Min and max are taken over the five corners below and, where a row has them, over its cases and mismatch samples.

| Corner | MOS | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 3.3 V | 27 C | typ |
| slow_cold | ss | 3.0 V | -40 C | wcs |
| slow_hot | ss | 3.0 V | 85 C | wcs |
| fast_cold | ff | 3.6 V | -40 C | bcs |
| fast_hot | ff | 3.6 V | 85 C | bcs |

The schematic figures come from `signoff sim signoff/hilotrack.toml BENCH --corner ... --samples 0 --schematic` on commit 1d8954b, before the second range, with no mismatch. Figures marked model come from the Python model with its parameters from the block benches at each corner.

| Parameter | Limit | Min | Typ | Max | Schematic, min to max |
|---|---|---|---|---|---|
| Tracking error, peak after two cycles (mV) | at most 50 | 11.9 | 17.8 | 24.7 | typ 18.7 |
| Efficiency, test waveform (%) | at least 45 | 49.3 | 53.8 | 58.8 | typ 54.0 |
| Average f_sw, test waveform (MHz) | 0.5 to 2 | 1.0 | 1.0 | 1.5 | typ 1.0 |
| Buck share of the load current (%) | at least 50 | 61.3 | 69.7 | 79.5 | typ 69.6 |
| Output ripple at f_sw, peak (mV, stretch) | at most 10 | 3.2 | 5.6 | 8.9 | typ 6.1 |
| f_sw on a 250 kHz envelope, typ (MHz) | 0.5 to 2 | | 1.0 | | |
| 1-dB bandwidth into 22 ohm (MHz) | at least 10 | 13.0 | 20.2 | 33.3 | 12.7 to 32.0, typ 19.7 |
| Phase margin at 22 and 220 ohm (deg) | at least 50 | 60.8 | 68.5 | 83.4 | 62.8 to 83.2 |
| Phase margin with 20 pF and no load (deg) | at least 45 | 54.2 | 60.3 | 61.9 | 58.3 to 74.3 |
| Closed-loop peaking into 220 ohm (dB) | at most 2 | 0 | 0.01 | 0.39 | 0 to 0.56 |
| Quiescent current, typ, no load, 0.625 V in (mA) | at most 16 | | 6.59 | | |
| Bias start-up after enable or a supply ramp (us) | at most 5 | 0 | 0.11 | 0.14 | |
| Hysteresis band within 25% of 11.2 mA, 20 samples at slow_cold | 19 of 20 | 10.05 mA | 20 of 20 | 10.94 mA | |
| Hysteresis band without mismatch (mA) | 10.08 to 12.32 | 10.22 | 11.09 | 12.12 | |
| Trip point at out 0.25 and 2.25 V against 1.25 V, slow_cold (%) | within 3 | -1.20 | | +1.23 | |
| Output offset, mean and 3 sigma of 20 samples at typ (mV) | within 10 | -9.2 | | 9.2 | |
| Class-AB idle current, 20 samples at typ (mA) | 3.61 to 4.51 | 3.64 | | 4.41 | |
| Dead time, each transition (ns) | 3 to 6 | 3.26 | 4.12 | 5.61 | same, the driver is schematic in both |
| Forced pulse (ns) | 40 to 60 | 41.1 | 49.3 | 58.5 | same |
| Driver delay, cmp to lx (ns) | at most 25 | 4.6 | 5.9 | 7.5 | same |
| t_hold (ns) | inside the model's plateau by 10% | 661 | 822 | 1006 | same |
| Lowest out in power-down and power-up (V) | at least -0.3 | -0.019 | | | |
| Highest out in power-down and power-up, below vdd (V) | at least -0.3 | 0.756 | | | |
| Supply current left after power-down (mA) | at most 0.1 | 0.009 | | 0.020 | |
| en falling to active falling (us) | at most 6 | 0.36 | | 2.59 | |
| Inductor empty to active falling (ns) | 0 to 2000 | 255 | | 958 | |
| Gate drive of a power switch after the rectifier phase or before ready (V) | at most 0.6 | | | 0.0011 | |
| Model against transistors, average f_sw (%) | at most 15 | 0 | 0 | 0 | |
| LTE efficiency, model (%, stretch) | at least 50 | 43.3 | 46.3 | 49.2 | |
| Output noise, 1 kHz to 20 MHz, model estimate from .noise (uV rms) | | 78.9 | 95.5 | 110 | |
| Output noise density at 1 MHz, estimate from .noise (nV/sqrt(Hz)) | | 16.5 | 20.0 | 23.3 | |

The phase margins are from two-injection loop gain at the fb break, and the margin with no load is a row of the project's own, as are the band without mismatch and the trip-point rows. The ripple row is a stretch row and is met at every corner as the bench measures it. Its fit of the envelope harmonics also removes the switching ripple's fundamental, because f_sw locks to a harmonic of the envelope, so the figure can read low (at typ 5.6 mV against 6.6 mV with the envelope's fundamental alone fitted, on commit e4dde4b). The LTE row is a stretch row and is missed at every corner (doc/failures/lte-efficiency.md). At the crossings that the locked corners leave out (runs/crossed_corners.txt) every row holds, the forced pulse by 0.06 ns at ss, 3.0 V, 85 C with bcs passives. Every row holds at every corner.

The trip points move with out by at most 1.62% over the corners and crossings, about 1.1% of it the divider's current, and the model takes them at the output level from a hysteresis run at three levels. The replica drains follow out within 10 mV over the peak output currents (100 mA source, 50 mA sink) at every level but one: at out = 0.25 V the PMOS side follows up to 36 to 48 mA of source current, where the sense resistor's drop reaches out (runs/replica_drains.txt).

The noise is that of the linear stage with its bias, replica and comparator, from .noise with 0.625 V in and no load current. The simulator's devices are silent in a transient, so the switching adds nothing to this estimate, and the buck's ripple at f_sw is given by the ripple row instead.

## Second range

wide high raises the linear stage's bandwidth for 10 MHz channels. The class-AB idle current rises from 4.1 to 10.3 mA at typ and part of the Miller capacitance is switched out, and the buck, the band and t_hold stay as they are. The figures are from the same run (extracted core, merged), the overshoot from `make small-step` on the same circuits. The limits are the project's own, the first range's rows at twice the channel.

| Parameter, wide high | Limit | Min | Typ | Max | First range, min to max |
|---|---|---|---|---|---|
| 1-dB bandwidth into 22 ohm, 0.625 V in (MHz) | at least 20 | 22.6 | 34.7 | 54.2 | 13.0 to 33.3 |
| 1-dB bandwidth into 22 ohm, Magic's own extraction, 0.625 V in (MHz) | at least 20 | 22.6 | 34.7 | 54.2 | 12.9 to 33.3 |
| Phase margin at 22 and 220 ohm (deg) | at least 50 | 56.6 | 63.5 | 79.4 | 60.8 to 83.4 |
| Phase margin with 20 pF and no load (deg) | at least 45 | 51.8 | 57.4 | 59.3 | 54.2 to 61.9 |
| Closed-loop peaking into 220 ohm (dB) | at most 2 | 0 | 0.12 | 0.82 | 0 to 0.39 |
| Overshoot of a 40 mV step at out, 220 ohm (%) | | 1.5 | 5.9 | 13.0 | 0.8 to 8.5 |
| Overshoot of a 40 mV step at out, 20 pF alone (%) | | 9.1 | 13.5 | 20.3 | 6.8 to 18.3 |
| Quiescent current, typ, no load, 0.625 V in (mA) | at most 16 | | 12.56 | | typ 6.59 |
| Peak error within 1 us of a wide edge, 1 MHz sine, typ (mV) | at most 150 | 31.2 | | 49.1 | |
| Peak error over the next 1 us, 1 MHz sine, typ (mV) | at most 50 | 23.0 | | 31.8 | |

The bandwidths, margins and peaking above are taken at 0.625 V in. With 0.125 V in the 1-dB bandwidth is below 20 MHz at slow_hot, which misses the 20 MHz row there.

The range-change rows toggle wide once each way on 0.625 + 0.5 sin(2 pi 1 MHz t) into 22 ohm, on the linear stage alone, where the first range's own peak error on that sine is 31.8 mV. The second range on the whole circuit (tracking, efficiency and f_sw on the 1 MHz sine, and the model) is not characterised yet.

## Model against transistors

The model and the whole circuit on the test waveform at each corner, from the model bench of the run above. The model's f_sw lands on the same plateau as the transistors' at every corner.

| Corner | f_sw (MHz) model / transistors | Error (mV) | Efficiency (%) | Ripple (mV) | Buck share (%) |
|---|---|---|---|---|---|
| typ | 1.0 / 1.0 | 16.2 / 17.8 | 55.8 / 53.8 | 5.4 / 5.6 | 70.1 / 69.7 |
| slow_cold | 1.0 / 1.0 | 15.3 / 17.0 | 60.2 / 58.4 | 4.8 / 5.3 | 62.3 / 61.6 |
| slow_hot | 1.0 / 1.0 | 23.2 / 24.7 | 60.3 / 58.8 | 8.5 / 8.9 | 61.9 / 61.3 |
| fast_cold | 1.5 / 1.5 | 10.4 / 11.9 | 51.5 / 49.3 | 3.1 / 3.2 | 80.4 / 79.5 |
| fast_hot | 1.5 / 1.5 | 16.3 / 17.9 | 51.8 / 49.8 | 5.4 / 5.7 | 79.8 / 79.1 |

The model's trip points at out 0.25, 1.25 and 2.25 V at typ are 5.78, 5.71 and 5.64 mA up and -5.31, -5.38 and -5.45 mA down. The loss split of the model at typ on the test waveform is 28.2 mW in the inductor's resistance, 38.0 mW in the linear stage, 6.2 mW of quiescent power, 1.1 mW of switch conduction and 0.7 mW of gate and lx charge, against about 94 mW into the PA. The model holds t_hold at least 11% from an f_sw step at every corner (runs/thold_sweep.txt), so a spread of t_hold up to that size leaves f_sw where it is.

## LTE envelope

The envelope is a 16QAM OFDM signal of a 5 MHz channel with a fixed seed, clipped to 7 dB PAR and mapped onto 0.125 to 1.125 V (tests/cases/lte_envelope.py). The model runs 1 ms of it after 20 us to settle at each corner. f_sw is 1.84 to 1.90 MHz on this envelope, against 1.0 to 1.5 MHz on the test waveform. The buck carries 86 to 94% of the load current, and the inductor's resistance takes the largest part of the loss.

| Corner | Efficiency (%) | f_sw (MHz) | Buck share (%) |
|---|---|---|---|
| typ | 46.3 | 1.85 | 90.4 |
| slow_cold | 49.0 | 1.84 | 86.3 |
| slow_hot | 49.2 | 1.84 | 86.0 |
| fast_cold | 43.3 | 1.90 | 94.4 |
| fast_hot | 43.7 | 1.89 | 93.9 |

On 20 us of the same envelope at typ the model and the whole circuit (extracted core) agree within 1.7 points of efficiency and 6% of f_sw (runs/lte_piece.txt, `make lte-piece` on the circuits of commit 1d8954b): efficiency 45.5% against 43.8%, f_sw 1.85 against 1.75 MHz, buck share 91.0 against 90.9%, and peak error 62.9 against 69.3 mV. The same piece gave 45.3% against 44.1% before the new sense chain (commit 89112bc). The peak error on this envelope is set by its fastest steps and by the linear stage's bandwidth (finding H7), and is not a row of the specification.

## Plots

Each plot is drawn by doc/plots.py from the run folder of the run above, and its caption names that folder and which blocks were extracted.

![tracking at typ](tracking.png)

![efficiency and f_sw over the corners](efficiency_fsw.png)

![closed-loop response over the corners](closed_loop.png)

![closed-loop response over the corners, wide high](closed_loop_wide.png)

![LTE efficiency of the model](lte_efficiency.png)

![drawn core](core_layout.png)
