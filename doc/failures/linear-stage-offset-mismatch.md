# Linear-stage offset under mismatch

The linear_dc bench holds env at 0.625 V through 50 ohm with the load returned to 1.25 V, so out sits at 1.25 V with no load current. It prints out against twice env, and splits it into the OTA's part (fb against env, times two) and the divider's part (out against twice fb).

## What failed

The output_offset row (20 mismatch samples at typ, schematic, `signoff sim signoff/hilotrack.toml linear_dc --corner typ`) read a sigma of 6.5 mV at out, so the mean plus and minus 3 sigma spans -20.0 to 18.8 mV against 10 mV. The OTA's part has a sigma of 5.9 mV and the divider's 1.1 mV. Without mismatch the offset is under 0.31 mV at all five corners.

## Cause

In a copy of the typ deck we moved one device at a time by 1 mV of threshold and by 3 nm of channel length, which is the kit's one-sigma length mismatch. That term is the same for every device size, so it does not shrink with area. The largest terms at out, each for one device:

| Device | Threshold term (mV) | Length term (mV) |
|---|---|---|
| XM1, XM2 (input pair, 160/0.45 um) | 1.06 | 4.94 |
| XMN1, XMN2 (folding sinks, 86/0.9 um) | 1.57 | 0.82 |
| XMNC1, XMNC2 (cascodes, 60/0.45 um) | 0.21 | 0.29 |
| XMP1, XMP2 (summing mirror, 40/0.9 um) | 0.23 | 0.19 |

At L = 0.45 um the threshold falls steeply with length, so the input pair's length mismatch dominates. The same 3 nm on an input device at 320/0.9 um moves out by 1.32 mV, and at 480/1.35 um by 0.77 mV. The terms add to about 7.6 mV sigma, against 6.5 mV from the 20 samples.

## Fix

The input pair is now 320/0.9 um (32 fingers) and the folding sinks 172/1.8 um, four times their old area at the same W/L. The sink mirror (XMNB1, XMNB3, XMNB4) moved to L = 1.8 um with it, so that every device of the mirror shares one length. Two smaller changes go with it:

- XMNB2 went from L = 0.45 to 0.7 um. It raises ncasc by 0.14 V, because with the sinks at L = 1.8 um the fold nodes sat at 0.25 V against a saturation voltage of 0.26 V. They now sit at 0.35 V.
- The divider resistors are 3/90 um in place of 2/60 um, for the same 8 kohm. The divider's part of the offset fell from 1.09 to 0.71 mV sigma.

The larger pair loads fb with more gate capacitance, so XCFF went from 11 to 16 um square (0.18 to 0.38 pF, see linear-stage-input-pole.md). The class-AB changes made at the same time are in class-ab-idle-spread.md.

The output_offset row is met on the schematic and on the extracted core. Mean and 3 sigma of the 20 samples at typ:

| Netlist | Offset at out (mV) | Sigma (mV) | OTA part, sigma (mV) | Divider part, sigma (mV) | Run |
|---|---|---|---|---|---|
| schematic | -8.94 to 7.83 | 2.80 | 2.44 | 0.71 | `signoff sim signoff/hilotrack.toml linear_dc --corner typ --schematic -j 1 --out build/w4` |
| extracted | -7.48 to 8.88 | 2.73 | 2.92 | 0.94 | `signoff sim signoff/hilotrack.toml linear_dc --corner typ -j 1 --out build/xw` |

The margin is about 1.1 mV on either side. Without mismatch the offset is under 0.12 mV at all five corners on both netlists (`signoff sim signoff/hilotrack.toml linear_dc --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0`, with and without `--schematic`).

We reached this design in four runs of the same schematic command (output folders build/w1 to build/w4). Each step kept the changes before it. A fifth run (build/w5) tried further class-AB changes, which were not kept.

| Run | Change | Offset (mV) | Sigma (mV) |
|---|---|---|---|
| w1 | input pair and sinks as above, XCFF 0.38 pF, class-AB changes | -9.68 to 8.07 | 2.96 |
| w2 | XMNB2 at L = 0.7 um, stack copies 1/91 | -9.91 to 8.30 | 3.03 |
| w3 | 40 uA sink reference, divider at 3/90 um | -8.94 to 7.83 | 2.80 |
| w4 | stack feeds in output_stage at L = 1.8 um | -8.94 to 7.83 | 2.80 |
| w5 | class-AB step not kept (class-ab-idle-spread.md) | -8.91 to 7.85 | 2.79 |

The terms that remain, each device moved by its own one-sigma threshold shift (7 mV or 4.5 mV over the square root of its area in um2) and by 3 nm of length, schematic at typ:

| Device | Threshold term (mV) | Length term (mV) |
|---|---|---|
| XM1, XM2 (320/0.9 um) | 0.53 | 1.32 |
| XMN1, XMN2 (172/1.8 um) | 0.87 | 0.50 |
| XMP1, XMP2 (64/0.9 um) | 0.27 | 0.30 |

All transistor terms add to 2.53 mV sigma. The input pair's length term is still the largest, so a further step would be an input pair at L = 1.35 um, with XCFF set again.

The loop rows stay met with these sizes and without a change to the Miller capacitors (16 um square). Loop_gain and closed_loop benches at every corner, `signoff sim signoff/hilotrack.toml loop_gain|closed_loop --corner typ,slow_cold,slow_hot,fast_cold,fast_hot -j 1` with and without `--schematic`:

| Corner | Margin at 22 ohm, schematic (deg) | Margin at 220 ohm, schematic (deg) | 1-dB bandwidth, schematic (MHz) | Margin at 22 ohm, extracted (deg) | Margin at 220 ohm, extracted (deg) | 1-dB bandwidth, extracted (MHz) |
|---|---|---|---|---|---|---|
| typ | 104.2 | 94.6 | 25.0 | 101.4 | 77.2 | 27.8 |
| slow_cold | 114.9 | 110.1 | 24.2 | 111.5 | 84.8 | 26.6 |
| slow_hot | 102.0 | 94.6 | 15.5 | 99.5 | 78.6 | 16.7 |
| fast_cold | 108.6 | 99.1 | 40.8 | 105.0 | 80.4 | 47.0 |
| fast_hot | 97.4 | 79.3 | 26.2 | 94.6 | 65.5 | 29.6 |

On Magic's own netlists (`signoff sim signoff/hilotrack_core.toml closed_loop --corner typ,slow_hot,fast_hot -j 1`) the bandwidth_extracted row reads 27.7, 16.7 and 29.5 MHz.
