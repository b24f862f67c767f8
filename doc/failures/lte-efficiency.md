# Efficiency on the LTE envelope

The stretch row lte_efficiency asks for 50% on the LTE 16QAM 5 MHz envelope with 7 dB PAR, from the model.

## What failed

The model gave 47.5% at typ on the 1 ms record (`signoff sim signoff/hilotrack.toml lte --corner typ`, block benches on the drawn core from its merged extraction). The loss split was 32.9 mW in the inductor's resistance, 22.0 mW in the linear stage, 5.8 mW of quiescent power and 2.5 mW in the switches and their gates, against about 55 mW into the PA.

## Cause

The envelope is mapped onto the test waveform's range, so out averages 1.04 V and the mean load current is about 47 mA. The buck already carries 90% of it. The inductor's 17.6 ohm is in series with the load current, so its loss is about 17.6/22 of the load power times the square of the buck's share, which alone holds the efficiency near 55%. Moving current from the buck to the linear stage costs more, because the linear stage drops vdd - out, about 2.3 V, on each milliampere that it takes over, against 17.6 ohm times about 2 x 47 mA (1.7 V) saved in the inductor.

## Attempts

All three are model runs on the first 200 us of the record at typ, with the parameters of the run above and one parameter changed (a throwaway script around model/bench.py).

| Attempt | Change | Efficiency | f_sw |
|---|---|---|---|
| 1 | band at 0.6 times mid-code (trim 000) | 47.7% | 1.96 MHz |
| 2 | band at 1.5 times mid-code | 47.4% | 1.68 MHz |
| 3 | t_hold at 2000 ns, so that the hold limit rarely acts | 47.6% | 1.77 MHz |

The band and the hold time move the efficiency by less than half a point, because they change the switching and not the split of the current. The row stays unmet and is listed in signoff/pending. In the clean-clone make check of commit f17bee6 the model gives 44.6 to 50.2% over the corners, and meets the row only at slow_hot (50.2%). slow_cold, also at 3.0 V, gives 49.98%. It can be met only with a lower inductor resistance or a supply nearer the envelope, and both are fixed by the specification.

The phase-margin fix (single-injection-phase-margin.md) raised the class-AB idle current from 2.5 to 4.1 mA. In the clean-clone make check of commit 89112bc the model gives 43.4 to 49.3% (46.4% at typ), so the row is now missed at every corner.
