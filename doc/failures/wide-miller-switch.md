# Miller switch of the second range loading the gate

## What failed

The second range switches part of each Miller capacitor out with wide high. Three attempts missed a row or moved the first range. The figures are from the loop_gain and closed_loop decks that `signoff sim signoff/hilotrack.toml` writes, on the merged extraction of the drawn core, except where a trial netlist is named.

- Attempt 1. Each Miller capacitor was split into two branches of equal RC, 0.60 pF with 3.0 kohm always in and 0.24 pF with 7.5 kohm (switch included) switched at the gate side, its plate held by a diode-connected device. The schematic met every wide row (22.0 MHz at slow_hot, 61.0 degrees at 220 ohm, 57.2 degrees with the 20 pF alone). On the merged extraction the wide range gave 37.4 degrees with the 20 pF alone and 2.41 dB of peaking at slow_cold, under the 45 degree row and over the 2 dB row. With wide low the no-load margin fell from 60.2 to 54.7 degrees at typ and from 60.1 to 50.7 degrees at slow_cold.
- Attempt 2. One zero resistor shared by a 0.66 pF capacitor and a switched 0.20 pF one, with a single-device switch between the switched plate and the zero resistor (30 um PMOS, 10 um NMOS), on the merged netlist of the first range with the new devices added by hand. With wide low the no-load margin fell to 55.2 degrees at slow_cold and the slow_hot bandwidth to 12.5 MHz. A 120 um switch made it worse (45.3 degrees, 11.3 MHz). An ideal switch in the same place gave the first range's figures exactly.
- Attempt 3. The switched plate held by 82 kohm of rhigh. With the switch of attempt 2 and wide high the slow_hot bandwidth was 19.9 MHz, under the 20 MHz row, against 22.3 MHz with ideal changes. With the switch of the fix below it is 20.5 MHz against 22.9 MHz with no hold at all (merged extraction, the hold devices replaced by the resistor in the deck).

## Cause

The switch's channel and junction capacitance sat on the node between the Miller capacitor and its zero resistor. Through the 2.1 kohm that capacitance loads the output device's gate below about 300 MHz, which lowers the bandwidth into 22 ohm and the margin with no load, so a larger switch cost more. In attempt 1 the 7.5 kohm branch resistor put the switch's capacitance behind an even larger resistance.

The hold resistor is a branch of its own from out to the gate side in series with the switched capacitor. With 82 kohm against the 0.20 pF, whose reactance is 40 kohm at 20 MHz, most of the switched capacitance stayed in at the frequencies that set the bandwidth.

## Fix

The switch moved to the out side. The switched capacitor (0.23 pF) runs from the zero resistor's node to a plate that a transmission gate (20 um PMOS, 10 um NMOS) joins to out with wide low, so the switch's capacitance loads out, which the output devices hold. Both capacitors share the 2.1 kohm zero resistor, so wide low gives the first range's 0.86 pF and 2.1 kohm. The plate is held at out through a pair of always-on 0.5/20 um devices, well above the plate's reactance at 20 MHz. The plate-side devices are drawn without end dummies, whose gates would load the plate.

On the merged extraction of commit 6a18b35 the first range read as before within 0.5 degrees and 0.2 MHz (59.7 degrees against 60.1 with no load at slow_cold), and the wide range gave 22.6 MHz at slow_hot, 56.7 degrees at 220 ohm and 51.8 degrees with the 20 pF alone at fast_hot, and 0.81 dB of peaking.
