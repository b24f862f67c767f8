Design review
=============

The plan was reviewed before any circuit work by reading, hand calculation and short
behavioural estimates. Each finding below was worked as a concrete failing case. We keep
the fix and the test or run that covers it, and say plainly where that test is still to
come. Findings R1 onwards came from a second reading of the plan and from the first
transistor runs.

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
     - hold bench (thold_ns). The model's sweep of t_hold is not built yet and is listed
       in signoff/pending.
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
       empty (first cut in the schematic).
     - power_down bench, not built yet and listed in signoff/pending.
   * - F5
     - Timing a start-up from the start or the end of a 10 us ramp either fails a good
       bias or passes a dead one.
     - serious
     - time_us counted from the later of enable and vdd at 95%, zero if already settled,
       no value if it never settles. A 1 ms ramp and a zero-current operating point are
       added.
     - startup bench at every corner. The planted fault that removes the start-up
       device is not built yet and is listed in signoff/pending.
   * - F6
     - The quiescent budget left out the ripple that the linear stage sources at idle.
     - moderate
     - Budget the ripple term, about a quarter of the band.
     - quiescent bench: 5.67 mA at typ. The block split in the README shows 1.8 mA of
       idle ripple sourced by the linear stage, against 1.4 mA budgeted.
   * - F7
     - At 220 ohm the output-stage gain rises ten times and the margin was 0 to 9 degrees
       above the limit.
     - moderate
     - Compensation set from the 220 ohm loop. A feed-forward capacitor across the
       upper divider resistor cancels the pole of the OTA input.
     - loop_gain at 22 and 220 ohm at every corner.
   * - F8
     - Ten tracking runs of up to 10 minutes each do not fit CI.
     - moderate
     - One tracking run must stay under 5 minutes of CPU.
     - ``make check`` prints the analysis time of every run. With eight runs at once,
       one tracking run took 146 to 215 s in one full run and 268 to 422 s in another
       of the same circuits, so the budget has no margin. Listed in signoff/pending
       as tracking_cpu.
   * - R1
     - The bandwidth row of the locked configuration is judged on the schematic with
       wire loads, while the specification asks for 10 MHz on the extracted core. Layout
       parasitics on gp, gn, fb and the cascode nodes can take a schematic 11 MHz under
       10 MHz.
     - serious
     - An analog configuration for the drawn core (ota, output_stage, replica_sense,
       comparator) that runs closed_loop on the extracted netlist at every corner with
       the 10 MHz limit.
     - Not built yet. The requirement stands in signoff/pending as
       bandwidth_extracted until that configuration passes.
   * - R2
     - I_h is a copy of a reference current set by rppd resistors, so it moves with the
       resistor corner (260 ohm/sq nominal, 234 at bcs, 286 at wcs). The band then
       shifts about 9% at the resistor corners before mismatch. The plan counted only
       temperature.
     - moderate
     - I_h trimmed 4% under the nominal 2 N I_h, so the spread is centred on 11.2 mA.
       The band stays 2 N I_h, so no other resistor enters.
     - ``make hysteresis-corners``: 10.26 mA (slow_hot) to 12.17 mA (fast_cold), all
       five corners within 10% of 11.2 mA.
   * - R3
     - The comparator's load mismatch moves one trip point, so the band width itself
       spread by 11.7% (sigma) at slow_cold with 0.9 um loads.
     - serious
     - Loads at L = 3.6 um and an input pair four times wider. Sigma fell to 2.9%.
     - hysteresis_band row at slow_cold, 20 samples.
