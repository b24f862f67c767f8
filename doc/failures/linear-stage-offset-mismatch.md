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

Not made yet, because ota is being resized for bandwidth. An input pair at 320/0.9 um and folding sinks of four times the area bring the sum to about 2.7 mV sigma at out (3 sigma about 8 mV) by the same terms. The larger input pair doubles its capacitance on fb, so XCFF must be set again (linear-stage-input-pole.md).
