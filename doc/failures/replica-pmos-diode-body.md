# PMOS replica drain not held at out

## What failed

An operating point of the linear stage, replica_sense and comparator at typ (out at 1.25 V) showed the PMOS diode XMPD carrying 0.14 uA instead of 10 uA. Its gate was pulled to vss, so the cascode XMPC held the replica drain at about 0.8 V and not at out. The hysteresis band still came out right, because both the replica and the output device were saturated at that point.

## Cause

XMPD and XMPC had their bulk on vdd. With its source on out, XMPD saw 2 V of source-bulk voltage, and the body effect raised its threshold above the 1.25 V available between out and vss. The drain of the replica then follows out only above about 1.7 V, and it matters most near the top of the range, where the output PMOS leaves saturation.

## Fix

XMPD and XMPC sit in wells of their own, tied to their sources. XMPD now carries 9.4 uA at out = 1.25 V and the cascode holds the replica drain at out.
