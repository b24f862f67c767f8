# hilotrack datasheet

hilotrack is a hybrid envelope-tracking supply modulator for the PA of an LTE handset, on IHP SG13G2 with the 3.3 V devices. A linear stage with a gain of 2 drives the PA supply out from the envelope input env, and a buck carries most of the load current through an off-chip inductor from lx. The buck is switched by a hysteretic comparator on the linear stage's current, which is sensed by 1:200 replicas of the class-AB output devices, so no sense resistor sits in the load path. A hold-time limit in the driver keeps the switching near 1 MHz on fast envelopes.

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
