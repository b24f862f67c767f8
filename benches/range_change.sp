range change of the linear stage while it tracks a 1 MHz envelope into 22 ohm
* TIMING
* Each edge at a zero crossing of the envelope, where the slope is steepest, and each
* settled window ends before the next edge.
.param t_ref=0.5u t_rise=1.5u t_fall=4u
.param window=1u                                                 ; one envelope period
.param t_stop=6.1u                                               ; 0.1 us past the last window
.param tmax=1n                                                   ; 0.1 ns moved no figure by 0.2 mV at typ
.csparam t_ref={t_ref}
.csparam window={window}
.csparam t_stop={t_stop}
.csparam tmax={tmax}
.csparam supply={vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD2 ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* ENVELOPE FROM 50 OHM
Venv envs 0 sin(0.625 0.5 1meg)
Rsrc envs env 50

* RANGE
* wide starts low (5 MHz range), rises to vdd and falls again: a CMOS level from a source
* through 1 kohm with 1 ns edges, as a pin driven by logic.
Vwide wides 0 pwl(0 0 {t_rise} 0 {t_rise + 1n} {vdd} {t_fall} {vdd} {t_fall + 1n} 0)
Rwide wides wide 1k

.include circuits/bias.spice
.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active wide ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense

* LOAD RETURNED TO 1.25 V
Rl out ret 22
Vret ret 0 1.25
Cl out 0 20p

.control
save v(out) v(env) v(wide)
tran 1n $&t_stop 0 $&tmax
let t_end = time[length(time) - 1]
let half = supply/2
let ok = 1

* SENTINELS
* A failed measure or vector keeps the value below, which the checks reject.
let t_up = -1
let t_down = -1
let error_mv = -1

* EDGES
* Each window starts where wide crosses half the supply, so a range pin that does not
* switch gives no figure.
meas tran t_up when v(wide)=$&half rise=1
meas tran t_down when v(wide)=$&half fall=1
if t_up < 0 | t_down < 0
  echo "error: wide did not rise and fall"
  let ok = 0
end
if t_down < t_up + 2*window
  echo "error: wide fell before the end of the settled window after it rose"
  let ok = 0
end
if t_up < t_ref + window
  echo "error: wide rose inside the reference window"
  let ok = 0
end
if t_end < t_down + 2*window
  echo "error: the run ends before the last settled window"
  let ok = 0
end

* ERROR AGAINST TWICE THE INPUT PIN
let error_mv = 1000*abs(v(out) - 2*v(env))
if length(error_mv) < length(time)
  echo "error: out or env missing"
  let ok = 0
end

if ok = 1
  let in_steady = (time ge t_ref) & (time le t_ref + window)
  let in_rise_peak = (time ge t_up) & (time le t_up + window)
  let in_rise_settled = (time ge t_up + window) & (time le t_up + 2*window)
  let in_fall_peak = (time ge t_down) & (time le t_down + window)
  let in_fall_settled = (time ge t_down + window) & (time le t_down + 2*window)
  let range_steady_mv = vecmax(error_mv*in_steady)
  let range_rise_peak_mv = vecmax(error_mv*in_rise_peak)
  let range_rise_settled_mv = vecmax(error_mv*in_rise_settled)
  let range_fall_peak_mv = vecmax(error_mv*in_fall_peak)
  let range_fall_settled_mv = vecmax(error_mv*in_fall_settled)
  let range_peak_mv = range_rise_peak_mv
  if range_fall_peak_mv > range_peak_mv
    let range_peak_mv = range_fall_peak_mv
  end
  let range_settled_mv = range_rise_settled_mv
  if range_fall_settled_mv > range_settled_mv
    let range_settled_mv = range_fall_settled_mv
  end
  print range_rise_peak_mv range_rise_settled_mv range_fall_peak_mv range_fall_settled_mv
  print range_peak_mv range_settled_mv range_steady_mv
end
rusage time
.endc
.end
