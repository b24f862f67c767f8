# Supply current left after power-down

When en falls, active stays high until the inductor is empty, and then every block is switched off. The current left in the supply must be under 0.1 mA. The power_down bench averages the supply current from 300 ns after active falls to the end of the run (residual_ma), in the three cases where en falls.

## What failed

The first runs of the bench at typ drew about 0.45 mA once active had fallen. With the whole circuit held disabled and each block fed through its own 0 V source, it drew 0.42 mA at typ, of which 0.23 mA was in switch_driver and 0.15 mA in output_stage.

## Cause

There are two paths, one in each block.

- In switch_driver, the hold-timer comparator. While the driver is inactive its tail is off and the foot of its threshold divider is open, so both input gates sit at vdd, while XMexpoff holds expired_raw at vss. XMexpoff then draws current from both loads through the input devices, the one on expired_raw conducting with that node as its source, 0.11 mA in each load.
- In output_stage, the class-AB pair. XMOFFP holds gp at vdd and XMOFFN holds gn at vss, but vbn and vbp are left at 0.8 V and 2.6 V (schematic, typ). XMFN and XMFP then conduct from gp to gn between the two off switches. The current depends on where out is left and on the corner.

## Fix

- switch_driver: the comparator's loads are fed through XMloadoff, a PMOS that is off while the driver is inactive. The driver alone then draws 4 uA after power-down, the charging current of the power-down timer, against 0.23 mA before. XMloadoff drops about 13 mV at 10 uA. The hold and dead_time rows at typ and fast_cold kept their figures (t_hold 822.6 ns, pulse 49.07 ns and dead time 4.12 and 4.31 ns at typ, pulse 41.71 ns and dead time 3.29 and 3.33 ns at fast_cold).
- output_stage: XMOFFVN pulls vbn to vss and XMOFFVP pulls vbp to vdd while en is low, so the class-AB pair is off with the output devices. They took the output stage schematic alone from 95 uA to 2 nA while disabled (scratch deck at typ, out at 0 V). Both are minimum devices placed in the existing rows of the drawn cell (layout/core.py), and DRC and LVS of output_stage pass with them. On the extracted core the bench reads 0.008 to 0.014 mA at slow_cold, the worst corner before, and the 1-dB bandwidth at slow_hot (16.63 MHz) and the phase margin at fast_hot and 220 ohm (65.3 deg) moved by under 0.1 MHz and 0.2 deg.

## Runs

| Attempt | Change | Figure | Command |
|---|---|---|---|
| 0 | none | about 0.45 mA at typ in case 1, read from the waveform | first version of the deck, `signoff sim signoff/hilotrack.toml power_down --corner typ --samples 0 --at case=1` |
| 0 | none | 0.42 mA with the whole circuit disabled at typ, 0.23 mA in switch_driver, 0.15 mA in output_stage | the run folder's run.sp with each block on its own 0 V source and `show n : ids vds vgs` after the transient |
| 1 | XMloadoff in switch_driver | driver alone 4 uA, residual_ma 0.12 to 0.59 mA over the corners, all but a few microamperes in output_stage | `signoff sim signoff/hilotrack.toml power_down --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 3`, and for case 3 after its run was lengthened to 2.2 us the same with `--at case=3` |
| check | XMloadoff, and in a scratch copy two devices turning off vbn and vbp in output_stage | residual_ma 0.016 at slow_cold, case 3, schematics (0.591 without the two devices) | `signoff sim signoff/hilotrack.toml power_down --corner slow_cold --samples 0 --at case=3 --schematic -j 1` |
| 2 | XMOFFVN and XMOFFVP drawn in output_stage, new extraction | residual_ma 0.0079, 0.0145 and 0.0125 at slow_cold in cases 1 to 3, extracted core | `make extracted`, then `signoff sim signoff/hilotrack.toml power_down --corner slow_cold --samples 0 -j 2` |

residual_ma after attempt 1:

| Case | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 1 | 0.323 | 0.532 | 0.182 | 0.515 | 0.135 |
| 2 | 0.338 | 0.586 | 0.218 | 0.534 | 0.142 |
| 3 | 0.309 | 0.560 | 0.202 | 0.491 | 0.119 |
