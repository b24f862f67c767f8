# Left floating NMOS off after the output PMOS shrank

## What failed

In one trial the output PMOS went to 5 um fingers, and the stack copy of the output PMOS in the OTA's left branch (XMSC) was scaled down with it. The 1-dB bandwidth at slow_cold fell to 9.4 MHz, although the loop crossover into 22 ohm was still 35 MHz. The closed-loop gain sagged from 4 MHz upwards. These figures are from the closed_loop and loop_gain decks that `signoff sim` writes, rerun by hand with the trial netlists (schematic).

## Cause

The gate drive of the left PMOS (XMFPL) is the stack voltage less the source-gate voltage of the summing mirror (XMP1), not that of the output PMOS. The smaller stack device raised the stack voltage by about 0.1 V, so XMFPL took the whole branch current and XMFNL turned off. The current of the folding branch then reached the mirror only through the drain resistance of XMFPL, which left a slow pole at left_n in half of the OTA's signal path.

## Fix

The OTA's stack copy stays at 19.2 um, twice the one in output_stage. XMFNL conducts at every corner as before (19 to 64 uA in the loop_gain operating point), and the drop across the left pair stays within 0.1 V of the drop across the output branch's pair.
