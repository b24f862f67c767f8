small-signal step of the linear stage, 40 mV at out, into 220 ohm unless rload is set
.param rload=220                                                 ; 1e12 or more leaves the 20 pF alone
.param step=20m
.param t_step=0.1u                                               ; middle of the env edge
.param t_stop=1.1u
.param final_window=100n
* A twentieth of the 2 ns rise. With the 20 pF alone and wide high at typ, 0.5 ns read 8.7%
* overshoot, 0.2 ns 6.9%, 0.1 ns 6.65% and 0.05 ns 6.57%.
.param tmax=0.1n
.csparam step={step}
.csparam t_step={t_step}
.csparam t_stop={t_stop}
.csparam final_window={final_window}
.csparam tmax={tmax}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD2 ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* INPUT FROM 50 OHM
* The run starts from the operating point at 0.625 V, so out is settled before the edge.
Venv envs 0 pwl(0 0.625 {t_step - 0.5n} 0.625 {t_step + 0.5n} {0.625 + step})
Rsrc envs env 50

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

.include circuits/bias.spice
.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active wide ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense

* LOAD RETURNED TO 1.25 V
Rl out ret {rload}
Vret ret 0 1.25
Cl out 0 20p

.control
save v(out) v(env)
tran 0.1n $&t_stop 0 $&tmax
let t_end = time[length(time) - 1]
let t_before = t_step - 50n
let t_final = t_end - final_window
let ok = 1

* SENTINELS
* A failed measure keeps the value below, which the checks reject.
let initial = -1e3
let final = -1e3
let t10 = -1
let t90 = -1
let t_settled = -1

* STEP OF OUT
* Read from out itself, before the edge and over the last 100 ns, so the run must have
* settled before them.
if t_end < t_stop - 1n | t_final < t_step
  echo "error: the run ends before the final window"
  let ok = 0
  let t_final = t_step
end
meas tran initial avg v(out) from=$&t_before to=$&t_step
meas tran final avg v(out) from=$&t_final to=$&t_end
if initial < -1e2 | final < -1e2
  echo "error: out not measured"
  let ok = 0
end
let rise = final - initial
if ok = 1 & abs(rise - 2*step) > abs(step)
  echo "error: out did not follow the step"
  let ok = 0
end

if ok = 1
  let sense = rise/abs(rise)
  let beyond = vecmax(sense*(v(out) - final)*(time ge t_step))
  let overshoot_pct = 0
  if beyond > 0
    let overshoot_pct = 100*beyond/abs(rise)
  end

  * RISE, 10 TO 90 %
  let level10 = initial + 0.1*rise
  let level90 = initial + 0.9*rise
  meas tran t10 when v(out)=$&level10 cross=1 td=$&t_step
  meas tran t90 when v(out)=$&level90 cross=1 td=$&t_step
  if t10 < 0 | t90 < 0
    echo "error: out did not cross 10 and 90 % of the step"
    let ok = 0
  end

  * SETTLING TO 1 %
  let away_pct = 100*abs(v(out) - final)/abs(rise)
  meas tran t_settled when away_pct=1 cross=last td=$&t_step
  if t_settled < 0
    echo "error: out did not come within 1 % of the step"
    let ok = 0
  end
  if t_settled > t_final
    echo "error: out not within 1 % of the step before the final window"
    let ok = 0
  end
end

if ok = 1
  let rise_ns = (t90 - t10)*1e9
  let settle_ns = (t_settled - t_step)*1e9
  print overshoot_pct rise_ns settle_ns
end
rusage time
.endc
.end
