Design review
=============

The plan was reviewed before any circuit work by reading, hand calculation and short
behavioural estimates. Each finding below was worked as a concrete failing case. We keep
the fix and the test or run that covers it, and say plainly where that test is still to
come. Findings R1 onwards came from a second reading of the plan and from the first
transistor runs, J1 onwards from the work that shortened CI, K1 onwards from the work
on the sense chain, W1 onwards from two reviews of the second-range plan, and P1 onwards
from the review of the power-pin and package plan. The P rows are later work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F0
     - On the test waveform the load current slews at 143 mA/us while the inductor
       manages 19 and 40 mA/us, so a plain hysteretic loop toggles once per envelope
       period and sits at 0.50 MHz, on the lower limit.
     - serious
     - Hold-time limit in switch_driver: after t_hold in one state the driver forces the
       other state for a 50 ns pulse.
     - tracking bench, fsw_mhz at every corner. The hold bench measures t_hold and the
       pulse.
   * - F1
     - With hysteresis from the cross-coupled load alone, the band falls 29 to 40% at
       slow_cold, so every mismatch sample fails.
     - serious
     - Designed hysteresis current I_h steered by cmp into the sense or the reference
       node, so the band is 2 N I_h. Own hysteresis of the comparator kept near zero.
     - ``make hysteresis-corners`` (five corners, no mismatch, result in
       runs/hysteresis_corners.txt) and the hysteresis_band row at slow_cold with 20
       samples.
   * - F2
     - f_sw takes steps of 0.25 to 0.5 MHz with t_hold, and 750 ns sat beside a step, so
       the model and the transistors could land on different plateaus.
     - serious
     - t_hold of 820 ns at typ from an rppd and cap_cmim product with a threshold
       ratiometric to the ramp supply.
     - ``make thold-sweep`` (runs/thold_sweep.txt): the model at each corner with t_hold
       moved 10% each way and the edges of its f_sw plateau. Every corner sits 11% or
       more from a step. The hold_time rows hold hold.thold_ns inside those margins.
   * - F3
     - A timer that runs from the comparator's last edge fires again right after its own
       forced pulse, and f_sw runs to 4 to 16 MHz.
     - serious
     - The timer restarts on every edge of the driver output, the end of a forced pulse
       included.
     - hold bench: cmp held high for 3 us through 1 kohm, three single pulses spaced
       t_hold plus the pulse (pulses, spacing_ns).
   * - F4
     - Opening both switches at once on falling en drives 45 mA into the power NMOS drain
       junction and rings out past the rails.
     - serious
     - Sequenced power-down in switch_driver, with active held until the inductor is
       empty.
     - power_down bench at every corner, rows power_down_out_low, power_down_out_high,
       power_down_time, power_down_lag, power_down_switches_off, power_up_switches_off
       and power_down_residual. The residual row needed the class-AB pair of
       output_stage turned off too (doc/failures/driver-powerdown-residual.md).
   * - F5
     - Timing a start-up from the start or the end of a 10 us ramp either fails a good
       bias or passes a dead one.
     - serious
     - time_us counted from the later of enable and vdd at 95%, zero if already settled,
       no value if it never settles. A 1 ms ramp and a zero-current operating point are
       added.
     - startup bench at every corner, and the planted fault
       tests/faults/bias_no_startup.patch, which the startup row catches.
   * - F6
     - The quiescent budget left out the ripple that the linear stage sources at idle.
     - moderate
     - Budget the ripple term, about a quarter of the band.
     - quiescent bench: 5.67 mA at typ in the first whole circuit, of which 1.8 mA was
       idle ripple sourced by the linear stage, against 1.4 mA budgeted. 6.49 mA at typ
       with the 4.1 mA class-AB idle current of H1 (commit 89112bc).
   * - F7
     - At 220 ohm the output-stage gain rises ten times and the margin was 0 to 9 degrees
       above the limit.
     - moderate
     - Compensation set from the 220 ohm loop. A feed-forward capacitor across the
       upper divider resistor cancels the pole of the OTA input.
     - loop_gain at 22 and 220 ohm at every corner, with two injections since H1.
   * - F8
     - Ten tracking runs of up to 10 minutes each do not fit CI.
     - moderate
     - One tracking run should stay under 5 minutes of CPU.
     - ``make check`` prints the analysis time of every run. Met in the clean-clone run of
       commit e4dde4b: 108 to 148 s a tracking run with eight runs sharing the cores, see G2.
   * - R1
     - The bandwidth row of the locked configuration is judged on the schematic with
       wire loads, while the specification asks for 10 MHz on the extracted core. Layout
       parasitics on gp, gn, fb and the cascode nodes can take a schematic 11 MHz under
       10 MHz.
     - serious
     - An analog configuration for the drawn core (ota, output_stage, replica_sense,
       comparator) that runs closed_loop on the extracted netlist at every corner with
       the 10 MHz limit.
     - signoff/hilotrack_core.toml, row bandwidth_extracted on Magic's own extraction at
       all five corners.
   * - R2
     - I_h is a copy of a reference current set by rppd resistors, so it moves with the
       resistor corner (260 ohm/sq nominal, 234 at bcs, 286 at wcs). The band then
       shifts about 9% at the resistor corners before mismatch. The plan counted only
       temperature.
     - moderate
     - I_h trimmed 4% under the nominal 2 N I_h, so the spread is centred on 11.2 mA.
       The band stays 2 N I_h, so no other resistor enters.
     - ``make hysteresis-corners`` on the extracted core: 10.71 mA (slow_hot) to
       13.01 mA (fast_cold), all five corners within 16% of 11.2 mA against the row's
       25%. At typ the band reads 11.73 mA, against 11.18 mA on the schematic before the
       core was drawn; the cause of the 5% rise is not analysed yet.
   * - R3
     - The comparator's load mismatch moves one trip point, so the band width itself
       spread by 11.7% (sigma) at slow_cold with 0.9 um loads.
     - serious
     - Loads at L = 3.6 um and an input pair four times wider. Sigma fell to 2.9%.
     - hysteresis_band row at slow_cold, 20 samples.
   * - R4
     - With the input pair at 160/0.45 um the linear stage's offset spread to -20 to
       19 mV (mean and 3 sigma, 20 samples at typ) against the 10 mV budget, and the
       class-AB idle current to 2.40 to 4.12 mA against 2.2 to 2.75 mA. The kit's 3 nm
       length mismatch does not shrink with area, so at L = 0.45 um it dominated.
     - serious
     - Input pair at 320/0.9 um, folding sinks and their mirror at L = 1.8 um with four
       times the area, folded branches at 92 uA in place of 47 uA, stack copies at 1/91
       (doc/failures/linear-stage-offset-mismatch.md, class-ab-idle-spread.md).
     - rows output_offset and class_ab_idle, 20 samples at typ on the extracted core:
       -7.5 to 8.9 mV and 2.21 to 2.71 mA. The idle row holds with 10 uA to spare, which
       the note records.
   * - R5
     - The locked corners pair slow MOS with wcs passives, fast MOS with bcs, the high
       supply with the cold end and the low supply with the hot end. In the first run of
       the crossings, on the schematic, the forced pulse was 60.4 ns and the 1-dB
       bandwidth 10.6 MHz, both at ff, 3.6 V, 85 C with wcs passives.
     - serious
     - The forced pulse is an rppd and cap_cmim ramp against vdd/2, so the supply drops
       out (doc/failures/driver-forced-pulse-supply.md). The linear stage was resized
       for bandwidth (G5) and for offset and idle current (R4). Two rows of
       the project's own hold the pulse at the high supply with wcs and at the low
       supply with bcs.
     - ``make crossed-corners`` on the extracted core, 36 runs at seven crossings
       (runs/crossed_corners.txt, commit 89112bc): bandwidth 13.4 MHz and two-injection
       phase margin 59.7 deg at worst, band 9.92 to 14.02 mA against 8.4 to 14.0 mA,
       dead time 3.45 to 4.99 ns, start-up 0.12 us at most. The forced pulse reads 40.3 to 59.0 ns except at ss,
       3.0 V, 85 C with bcs passives, where it is 39.79 ns, and the band misses by
       0.017 mA at ss, 3.0 V, -40 C with bcs passives. Both misses are listed in
       signoff/pending (forced_pulse_crossed, hysteresis_band_crossed).
   * - G1
     - The tracking deck on a 250 kHz envelope stopped at typ with "timestep too small"
       at 3.47 us. The cause is a NaN from the flicker-noise term of the kit's PSP103,
       which ngspice 45 evaluates in every transient load, in a Newton iterate far from
       the solution. ngspice restarts a cut step from the failed iterate, so the NaN
       never clears (doc/failures/bench-timestep-collapse.md).
     - serious
     - The model and the simulator are not ours to change. Steps stay small so that
       iterates stay near the solution: a 0.7 ns ceiling for the test waveform and 0.5 ns
       for the 250 kHz case. The comparator's cross-coupled load is now 0.8 of its
       diodes, so its trip point no longer rests on load matching.
       After the forced-pulse change the quiescent run and one hysteresis sample stopped
       too, and after the linear-stage resize the tracking run at fast_cold, so the
       quiescent deck has a 1 ns ceiling, the tracking deck 0.7 ns and the hysteresis deck
       first-order gear with a 5 ns ceiling.
     - row slow_envelope_fsw: tracking on the 250 kHz envelope at typ in CI, which must
       complete and switch within 0.5 to 2 MHz. The quiescent_current and hysteresis_band
       rows, whose runs must complete.
   * - G2
     - One tracking run takes 468 to 648 s of analysis time with eight runs sharing the
       cores. The time goes into PSP evaluation (81% of it is matrix load) and into
       23,000 time points, half of them held at the 1 ns ceiling.
     - moderate
     - Tried: a 10 ns ceiling (25% fewer points, but the run stopped at 2.28 us, see
       G1), reltol = 1e-3 (stopped at 1.41 and 3.21 us, and no fewer points per
       microsecond), KLU (6% faster, stops as well). Kept: the merged extraction of G3,
       so the drawn core has 189 transistors and not 895 (94 in the schematic).
     - Later kept: the whole-circuit decks start near steady state (supply on, en high,
       ready timer charged, out at twice the envelope, the inductor near its current),
       and the tracking run lasts 8 us, saving five vectors; the hysteresis deck starts
       from its operating point and ramps slowly only through the trip points; the
       quiescent deck averages over whole switching cycles; the driver lost 14
       transistors. ``make check`` prints every run's analysis time, and the README's CI
       time section has the run of commit e4dde4b (94 s for a tracking run at typ alone,
       3,915 s of analysis and 11 minutes of CI on 8 cores) with every lever measured.
   * - G3
     - Magic gives one device per finger: 895 transistors in the four core blocks in
       place of 94, which would more than double every whole-circuit run.
     - serious
     - layout/merge.py merges identical fingers back into one device with m copies
       (merging into one ng would count the gate resistance once for the whole array).
       signoff/hilotrack.toml simulates these netlists through its ``extracted`` key,
       and signoff/hilotrack_core.toml judges the bandwidth on Magic's own.
     - tests/test_merge.py. signoff accepts the merged netlists (match and capacitance);
       closed_loop at slow_hot agrees within 0.2% between the two extractions.
   * - G4
     - The replicas were devices of replica_sense but must be drawn inside the arrays of
       output_stage, so neither cell could pass LVS.
     - serious
     - The replica fingers moved into output_stage with their drains as ports dp and
       dn, one finger in the middle of the middle row of each array.
     - LVS of output_stage, and the hysteresis row on the extracted core.
   * - G5
     - 10.6 MHz of 1-dB bandwidth at slow_hot on the schematic, 6% over the limit before
       layout.
     - moderate
     - Output PMOS halved to 1.2 mm at the same idle current, so its gate, which sets
       the crossover into 22 ohm, carries half the capacitance. On the extracted core the
       margin at 220 ohm then fell to 45 deg at fast_hot, and the Miller capacitors went
       to 0.38 pF (doc/failures/extracted-phase-margin.md). H1 later reset the compensation.
     - closed_loop and loop_gain in both configurations at all five corners.
   * - G6
     - The tracking error at typ is set by the class-AB crossover.
     - moderate
     - The model must carry the crossover as measured.
     - The model's output error against the linear stage's current, static and
       inductive, from a current ramp in benches/linear_response.sp. The model bench
       prints the model's error beside the transistors' at every corner.
   * - G7
     - The model's f_sw agreement is a plateau comparison.
     - moderate
     - Edge counts over the same whole periods on both sides.
     - model_agreement at every corner, and the t_hold sweep of F2.
   * - G8
     - A hold-timer resistor at half length would not be caught by any row.
     - moderate
     - A row of the project's own on hold.thold_ns and a planted fault aimed at it.
     - hold_time rows at each corner from the plateau analysis, and the planted fault
       tests/faults/hold_timer_half_length.patch, which hold_time_typ catches.
   * - G9
     - Power-down cases with the load on cannot reach negative inductor current.
     - moderate
     - Peak-current case with the load, both band edges and en rising with no load.
     - power_down bench, cases 1 to 4, with rows on out, the residual current, the
       active fall time and the gate drive of both switches.
   * - H1
     - The loop-gain bench broke the loop with one voltage source at fb, where both sides
       are kilohms near crossover, and read the margin at 220 ohm 30 to 40 degrees high.
       The true margin was 31 to 42 degrees at 220 ohm and 15 to 25 degrees with the
       20 pF alone on the extracted core of commit 6fd24e0, and the closed loop peaked by up to 5.7 dB.
     - serious
     - loop_gain injects a voltage and a current at the same break (Middlebrook). The
       idle current went from 2.5 to 4.1 mA, the Miller capacitors from 0.38 to 0.86 pF
       and their zero resistors from 3.1 to 2.1 kohm
       (doc/failures/single-injection-phase-margin.md).
     - phase_margin at 22 and 220 ohm with two injections, peaking_220 in both
       configurations and phase_margin_no_load, at every corner on the extracted core.
       The README compares the predicted and measured peaks.
   * - H2
     - With 1 nH and 0.1 ohm on each pin, chip vss rings by about 0.3 V at each lx edge
       and the error at the PA reaches 146 mV for about 1 ns.
     - serious
     - Power switches and their last driver stages on pins of their own, the sense
       chain on the analog ground, decoupling, and a package model in the benches.
     - Not built. Later work on the power pins and the package model.
   * - H3
     - The replica drains leave out at both ends of the output range, so the lower trip
       point moves 10% and the PMOS ratio falls to 0.75 at +50 mA.
     - serious
     - Each drain is held at out by a rail-to-rail amplifier around a pass device, and
       the NMOS replica current reaches sref through R1, R2 and a common-gate pair at the
       top rail (doc/failures/replica-drain-headroom.md).
     - The rows trip_up_shift and trip_down_shift of signoff/hilotrack.toml (hysteresis
       bench at env 0.125 and 1.125 V at slow_cold, each trip point within 3% of its value
       at 0.625 V), and runs/replica_drains.txt (make replica-drains) for the drains over
       -50 to +100 mA at every corner. K1 gives what that record leaves open.
   * - H4
     - The band reads 12.99 mA at fast_cold, 16% above 11.2 mA against the plan's 10%,
       and the I_h reference is not drawn from the I_h unit.
     - moderate
     - The reference is seven I_h units drawn among the I_h fingers. The rest of the
       rise was the narrow-width effect of the 1.4 um units against the 5 um reference
       (4.1 to 7.5% over the corners). What is left is the bias current's -8 to +10% from
       the rppd corners, and the band is centred between slow_hot and fast_cold by the
       comparator's share of the bias mirror (doc/failures/band-reference-unit.md).
     - The band_corners row of signoff/hilotrack_core.toml, the band at the five corners
       within 10% of 11.2 mA on Magic's own extraction.
   * - H5
     - The power NMOS drain junction conducts in every dead time, 0.3 to 0.8 mA into the
       substrate beside the sense chain, and the switches are not drawn.
     - moderate
     - Draw the switches and their last driver stages with guard rings, away from the
       sense chain, and simulate their extraction.
     - Not built. Later work on drawing the driver.
   * - H6
     - 50% on the LTE envelope is out of reach at 3.6 V with 56 uH and 17.6 ohm.
     - moderate
     - None inside the specification.
     - The lte_efficiency row's out_of_reach records. The model's ceiling figure is later
       work.
   * - H7
     - The tracking error on the LTE envelope is set by the bandwidth, 62 mV peak on a
       20 us piece at typ.
     - moderate
     - Sets the bandwidth goals of the second range.
     - bandwidth_wide and bandwidth_wide_extracted (20 MHz at every corner with 0.625 V
       in, W11). The second range on the whole circuit and the 10 MHz LTE envelope are
       not built yet.
   * - H8
     - The drawn comparator has no row in the core configuration.
     - moderate
     - The hysteresis bench in the core configuration.
     - The band_corners row of signoff/hilotrack_core.toml.
   * - J1
     - The hysteresis bench ramped the load at 2 mA/us through the trip points. The
       comparator's 27 to 48 ns delay then read each trip point late, and the band 1.2 to
       1.7% wide of its true value.
     - minor
     - The ramp is 1 mA/us through windows around the trip points and 20 mA/us between
       them. The band error from the delay is 0.05 to 0.10 mA, under 0.9%.
     - The band read at 0.5, 1 and 2 mA/us at every corner (benches/hysteresis.sp states
       the delay), tests/test_hysteresis.py for the windows.
   * - J2
     - The quiescent bench averaged the supply current over a fixed 6 us, which held 6.16
       of the idle switching cycles, and read up to 0.04 mA off.
     - minor
     - The mean is taken from a rising edge of lx to the last one.
     - A 12 us run whose cycles agree within 0.0001 mA at typ and slow_cold,
       tests/test_quiescent.py.
   * - J3
     - With the merged extraction's 31 shorted dummies left out, a netlist with the same
       nominal figures, the 20 samples of class_ab_idle took other draws and two of them
       fell outside the row (3.538 and 4.546 mA).
     - serious
     - The dummies stay in the merged netlists, so the row sees the draws it was signed
       off on. The spread itself is not fixed (doc/failures/class-ab-idle-spread.md).
     - Not covered. Later design work on the idle current's spread.
   * - J4
     - The ripple figure removes the DC term and three envelope harmonics from out - 2 env.
       f_sw locks to the envelope at 1.0 MHz (typ and slow corners) or 1.5 MHz (fast
       corners), a harmonic that the fit removes, so the switching ripple's own
       fundamental goes with the linear stage's distortion. At typ the error holds 1.25 mV
       at 1 MHz, and the figure reads 6.56 mV with the fundamental alone fitted against
       5.64 mV.
     - moderate
     - None yet. A measure must tell the switching ripple from the distortion at the same
       frequencies.
     - Not covered. Listed in signoff/pending as ripple_method.
   * - K1
     - At out = 0.25 V the PMOS replica's drain follows out within 10 mV up to 36 to 48 mA
       of source current only, against the 100 mA source peak. The PMOS replica current
       and I_h flow through the 1 kohm sense resistor, whose drop reaches out there.
     - minor
     - None yet. At 0.25 V a 22 ohm PA draws 11 mA, and past the limit the sense current
       reads low while cmp is already high by a wide margin. A smaller sense resistor or a
       larger N would shrink the comparator's 28 mV hysteresis in proportion.
     - runs/replica_drains.txt. Listed in signoff/pending as replica_drain_range.
   * - W1
     - With the OTA tail and the class-AB idle both doubled, the true margin at 220 ohm is
       27 to 42 degrees whatever the Miller capacitor (0.38 to 2.4 pF).
     - serious
     - The second range raises the output pole (class-AB idle) and switches Miller
       capacitance. The OTA's gm stays.
     - phase_margin_wide and peaking_220_wide at every corner (merged extraction),
       peaking_220_wide_extracted on Magic's own netlists.
   * - W2
     - The second range's design bandwidth doubled a first-range figure that the
       re-compensation changed (16.6 against 13.0 MHz at slow_hot).
     - moderate
     - The second range is designed from the re-compensated first range.
     - The first range's rows with wide low. Every first-range figure of the README is
       within 0.5 degrees and 0.2 MHz of the run before.
   * - W3
     - Five 1 MHz tracking runs, the model's own, a range change and a quiescent run would
       add about 25 minutes of CI.
     - moderate
     - Runs start near steady state. The 1 MHz rows run at slow_hot and fast_hot in CI and at
       the other corners in a make target. The range change runs alone on the linear stage.
     - The CI-time table of the README. The 1 MHz tracking runs are not built yet.
   * - W4
     - The 1 MHz sine sits 3 to 6% from an f_sw step at ff and 3.0 V.
     - moderate
     - t_hold swept on both waveforms at both supplies.
     - Not built. Listed in signoff/pending as wide_whole_circuit.
   * - W5
     - With wide low the 1 MHz sine reads 29.7 mV at typ and about 42 mV at slow_hot, so a
       wide pin that does nothing would pass the tracking rows.
     - moderate
     - A planted fault wires the output stage's wide port to vss in linear_stage.spice.
     - bandwidth_wide_extracted catches it (signoff/hilotrack_core.toml). The wide error
       row at slow_hot is not built yet.
   * - W6
     - Stack feeds at 1.5x with 0.60 pF leave 1.9 and 0.9 degrees over the 220 ohm and
       no-load rows at fast_hot before switch parasitics. At 2x the idle current is 10.3
       mA, not 8.
     - serious
     - Both stack feeds doubled by switched copies (idle 10.25 mA at typ). Each Miller
       capacitor split into 0.63 pF and a switched 0.23 pF on one 2.1 kohm zero resistor,
       swept again at 1.7 and 2.6 kohm with the switches drawn. 56.6 degrees at worst.
     - bandwidth_wide, phase_margin_wide, phase_margin_no_load_wide, peaking_220_wide at
       every corner, quiescent_current_wide at typ (12.6 mA), and the core's wide rows.
   * - W7
     - With a flat quiescent current the efficiency ceiling of the test sine at 3.0 V is
       57.9%, under the 59.0% that slow_hot measures.
     - moderate
     - The ceiling follows the class-AB law I_p I_n = I_idle^2.
     - Not built. Listed in signoff/pending as wide_whole_circuit.
   * - W8
     - A switched Miller plate that floats and rejoins at another potential puts about
       0.57 pC onto gp, some 0.3 V on out for tens of nanoseconds.
     - serious
     - The switch joins the plate to out, and a weak pair of long devices holds the plate
       at out while it is out. A short run of its own toggles wide on the 1 MHz sine.
     - range_change_peak and range_change_settled at typ (49.1 and 31.8 mV against 150
       and 50 mV on the merged extraction).
   * - W9
     - The wide runs' CI time was planned without a measured 1 MHz run.
     - minor
     - Each added run's measured time goes into the README before its rows land.
     - The CI-time table of the README for the runs added so far.
   * - W10
     - A 7% longer t_hold moves fast_hot from 676 to 723 ns against the first range's 606
       to 723 ns hold row.
     - moderate
     - If one t_hold cannot serve both waveforms, wide also selects the hold timer's
       resistor.
     - Not built. Listed in signoff/pending as wide_whole_circuit.
   * - W11
     - The bandwidth rows hold env at 0.625 V. With 0.125 V in, the second range's 1-dB
       bandwidth is below 20 MHz at slow_hot.
     - moderate
     - None yet.
     - Not met. Listed in signoff/pending as bandwidth_wide_low_level.
   * - P1
     - Decoupling sized from gate charge alone lets pvdd - pgnd ring 554 mV peak to peak
       against the 300 mV budget.
     - serious
     - A bank of about 0.8 nF for pvdd, sized from the commutated inductor current.
     - Later work, the package bench's rail rows.
   * - P2
     - The driver chain crossed from vdd to pvdd at its largest stage, and the PA pin
       followed vss from -158 to +203 mV.
     - serious
     - Each whole chain on pvdd and pgnd from its first inverter after the dead-time gates.
     - Later work, the package bench's vss - pgnd and PA-pin rows.
   * - P3
     - Both domains ring near 200 MHz and couple through the board node, 189 to 221 mV of
       vdd - vss.
     - serious
     - Each bank damped, and the loop benches run with the package's supply paths.
     - Later work, the vdd - vss row and the margin rows with the package.
   * - P4
     - The PA-pin row at one corner and load missed its worst case, and a vdd - vss row
       catches the NMOS source on vss only while the bank is under 3.9 nF.
     - moderate
     - The PA-pin row at every corner and once at 220 ohm, and the fault caught by the vss
       pin's mean current.
     - Later work, those rows and the fault.
   * - P5
     - The package runs would add about 3,500 s of analysis.
     - moderate
     - The package bench covers one rising and one falling lx edge from near steady state,
       and the test waveform with the package runs in a make target.
     - Later work, the README's CI-time table.
   * - P6
     - The substrate does not join the two grounds at an edge, 0.3 to 2 kohm between tap
       rings against 2.5 ohm of bond path at 200 MHz.
     - minor
     - The benches put 300 ohm between vss and pgnd.
     - Later work, the package bench.
