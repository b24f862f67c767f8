power-down and power-up of the whole circuit, one case a run

* CASES
* 1 en falls at the peak inductor current on the test waveform, 22 ohm load
* 2 en falls at the upper band edge of idle switching, no load
* 3 en falls at the lower band edge, the only negative inductor current, no load
* 4 en rises, no load
.param case=1
.param loaded={case == 1 ? 1 : 0}
.param rising={case == 4 ? 1 : 0}
* Cases 2 and 3 run to 2.2 us, so that en may fall a switching cycle later than the 0.2 to
* 0.6 us seen on the extracted core, as it did on the schematics.
.param stop={case == 1 ? 4.4u : case == 4 ? 3u : 2.2u}

* The peak inductor current of the tracking runs rises with the supply, from 40.8 mA at
* 3.0 V to 54.1 mA at 3.6 V. The inductor starts 8 mA below it with the envelope at its
* top, and the PMOS switch brings it to about the peak by the time en falls.
.param il_peak={40.8m + 22m*(vdd - 3)}
.param il_start={loaded*(il_peak - 8m)}

* In the falling cases en falls at the first edge of lx after arm that follows a level on
* the other side. edge = -1 takes a falling edge (the PMOS switch opening) and edge = 1 a
* rising one. In case 4 en rises at 0.1 us.
.param arm={case == 1 ? 0.5u : case == 2 ? 0.3u : 0.1u}
.param edge={case == 3 ? 1 : -1}

* A switch counts as off below 0.6 V of gate drive, as in the hold bench. The inductor
* counts as empty below 1 mA.
.param vt_off=0.6 i_zero=1m

* Case 1 ends after_active after active falls and case 4 after_ready after ready rises, unless
* stop comes first. The fixed stop left 1.16 us after active at typ and 0.34 us after ready at
* slow_hot, and up to 2 us of idle steps at the step ceiling elsewhere. Cases 2 and 3 always
* run to stop, because out rings below ground late in the run (-14 mV 1.46 us after active
* fell, fast_cold case 3).
.param after_active=1.2u after_ready=0.4u
.csparam case={case}
.csparam rising={rising}
.csparam stop={stop}
.csparam after_active={after_active}
.csparam after_ready={after_ready}
.csparam supply={vdd}
.csparam vt_off={vt_off}
.csparam i_zero={i_zero}

* SUPPLY
Vdd vdd 0 {vdd}

* TRIM AT MID-CODE 100
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* ENABLE
* Brace expressions stand last in each product, because ngspice evaluated {1 - rising}*u(...)
* as a constant.
Bseen 0 lx_seen i=u(time - {arm})*u({edge}*(0.5*{vdd} - v(lx)) - 0.3*{vdd})*(1 - v(lx_seen))*{1m*(1 - rising)}
Bfired 0 fired i=u(v(lx_seen) - 0.5)*u({edge}*(v(lx) - 0.5*{vdd}))*(1 - v(fired))*1m
Cseen lx_seen 0 1p
Cfired fired 0 1p
Vrise rise 0 pwl(0 {1 - rising} 0.1u {1 - rising} 0.105u 1)
Ben ens 0 v={vdd}*v(rise)*(1 - v(fired))
Ren ens en 1k
Cen en 0 200f

* ENVELOPE FROM 50 OHM
Venv envs 0 sin(0.625 {0.5*loaded} 500k 0 0 90)
Rsrc envs env 50
Cenv env 0 200f

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

.include circuits/hilotrack.spice
XDUT env out lx en wide trim2 trim1 trim0 vdd 0 hilotrack

* INDUCTOR OFF CHIP, Q OF 20 AT 1 MHZ
Lbuck lx lmid 56u ic={il_start}
Rbuck lmid lsense 17.6
Vil lsense out 0

* PA LOAD
Rl out 0 {loaded ? 22 : 1e12}
Cl out 0 20p

* START
* The falling cases start enabled with out at twice the envelope and the bias ready timer
* charged, so the driver switches as soon as the bias runs rather than 2.5 us later. The kit's
* cap_cmim holds its capacitor behind 55 mohm on its own node 1, which is where the charge is
* given. The supply is on from the start, because a ramp would empty that capacitor through
* the drain junction of the timer's current source.
.ic v(xdut.xbias.xcr.1)={(1 - rising)*vdd} v(en)={(1 - rising)*vdd}
+ v(out)={(1 - rising)*2*(0.625 + 0.5*loaded)}

* The step ceiling is 0.7 ns as in the tracking deck. With 1 ns, fast_cold case 2 stopped
* with timestep too small (doc/failures/bench-timestep-collapse.md).
.control
save v(out) v(en) i(vdd) i(vil) v(xdut.active) v(xdut.ready) v(xdut.xdrv.gp) v(xdut.xdrv.gn) v(xdut.xdrv.finished) v(fired)
let half = supply/2

* END OF RUN
* The run pauses at its last event and resumes for the span. ready counts only once en is
* high, because the first iterate of the start lifts ready past half supply. A run whose
* event never comes ends at stop, and the checks below name what is missing.
let span = 0
if case = 1
  let span = after_active
  stop when v(fired) > 0.5 when v(xdut.active) < $&half
end
if case = 4
  let span = after_ready
  stop when v(en) > $&half when v(xdut.ready) > $&half
end
tran 1n $&stop 0 0.7n uic
let t_pause = time[length(time) - 1]
if span > 0 & t_pause < 0.999*stop
  let t_last = t_pause + span
  delete all
  stop when time > $&t_last
  resume
end

let p_off = supply - vt_off
let t_end = time[length(time) - 1]
let ok = 1

* SENTINELS
* A failed measure keeps the value below, which every check rejects.
let t_en = -1
let t_active = -1
let t_finished = -1
let t_ready = -1
let t_p_on = -1
let t_n_on = -1
let out_min = 1e3
let out_max = -1e3
let gp_low = -1e3
let gn_high = 1e3
let il_fall = 1e3
let il_active = 1e3
let i_rest = 1e3

* EN AND OUT
if rising = 1
  meas tran t_en when v(en)=$&half rise=1
else
  meas tran t_en when v(en)=$&half fall=1
end
if t_en < 0
  echo "error: en edge not found"
  let ok = 0
  let t_en = 0
end
meas tran out_min min v(out) from=$&t_en to=$&t_end
meas tran out_max max v(out) from=$&t_en to=$&t_end
if out_min > 1e2 | out_max < -1e2
  echo "error: out not measured"
  let ok = 0
end

* POWER-DOWN
if rising = 0
  meas tran t_active when v(xdut.active)=$&half fall=1 td=$&t_en
  meas tran t_finished when v(xdut.xdrv.finished)=$&half rise=1 td=$&t_en
  if t_active < 0
    echo "error: active did not fall after en"
    let ok = 0
    let t_active = t_end
  end
  if t_finished < 0
    echo "error: the rectifier phase did not end"
    let ok = 0
    let t_finished = t_end
  end

  * Last time after en fell that the inductor still carried current
  let flowing = (abs(i(vil)) gt i_zero)*(time gt t_en)
  let t_flow = vecmax(time*flowing)
  if t_flow <= t_en
    echo "error: no inductor current after en fell"
    let ok = 0
  end
  meas tran il_fall find i(vil) at=$&t_en
  meas tran il_active find i(vil) at=$&t_active
  if abs(il_fall) > 1 | abs(il_active) > 1
    echo "error: inductor current not measured"
    let ok = 0
  end

  * The residual current is averaged from 300 ns after active falls, when the bias is off.
  let t_quiet = t_active + 300n
  if t_end - t_quiet < 100n
    echo "error: the run ends less than 400 ns after active fell"
    let ok = 0
    let t_quiet = t_end - 100n
  end
  meas tran i_rest avg i(vdd) from=$&t_quiet to=$&t_end
  if abs(i_rest) > 1
    echo "error: residual supply current not measured"
    let ok = 0
  end

  * The gate window opens 20 ns after finished rises, which covers the gate chain's delay
  * in turning off the last rectifier.
  let t_late = t_finished + 20n
  if t_late >= t_end
    echo "error: the run ends before the gates can be checked"
    let ok = 0
    let t_late = t_end - 1n
  end
  meas tran gp_low min v(xdut.xdrv.gp) from=$&t_late to=$&t_end
  meas tran gn_high max v(xdut.xdrv.gn) from=$&t_late to=$&t_end
  if gp_low < -1e2 | gn_high > 1e2
    echo "error: gates not measured after the rectifier phase"
    let ok = 0
  end

  if ok = 1
    let out_min_v = out_min
    let out_max_v = out_max
    let out_to_vdd_v = supply - out_max
    let il_fall_ma = il_fall*1e3
    let il_active_ma = il_active*1e3
    let active_fall_us = (t_active - t_en)*1e6
    let active_lag_ns = (t_active - t_flow)*1e9
    let residual_ma = -i_rest*1e3
    let late_drive_v = supply - gp_low
    if gn_high > late_drive_v
      let late_drive_v = gn_high
    end
    print out_min_v out_max_v out_to_vdd_v il_fall_ma il_active_ma
    print active_fall_us active_lag_ns residual_ma late_drive_v
  end
end

* POWER-UP
if rising = 1
  meas tran t_ready when v(xdut.ready)=$&half rise=1 td=$&t_en
  if t_ready < 0
    echo "error: ready did not rise after en"
    let ok = 0
    let t_ready = t_end
  end
  meas tran gp_low min v(xdut.xdrv.gp) from=$&t_en to=$&t_ready
  meas tran gn_high max v(xdut.xdrv.gn) from=$&t_en to=$&t_ready
  if gp_low < -1e2 | gn_high > 1e2
    echo "error: gates not measured before ready"
    let ok = 0
  end

  * First switch on after ready, so that off before ready is not simply never on
  meas tran t_p_on when v(xdut.xdrv.gp)=$&p_off fall=1 td=$&t_ready
  meas tran t_n_on when v(xdut.xdrv.gn)=$&vt_off rise=1 td=$&t_ready
  let t_on = t_p_on
  if t_on < 0 | (t_n_on > 0 & t_n_on < t_on)
    let t_on = t_n_on
  end
  if t_on < 0
    echo "error: no switch turned on after ready"
    let ok = 0
  end

  if ok = 1
    let out_min_v = out_min
    let out_max_v = out_max
    let out_to_vdd_v = supply - out_max
    let ready_us = (t_ready - t_en)*1e6
    let start_ns = (t_on - t_ready)*1e9
    let early_drive_v = supply - gp_low
    if gn_high > early_drive_v
      let early_drive_v = gn_high
    end
    print out_min_v out_max_v out_to_vdd_v ready_us start_ns early_drive_v
  end
end
rusage time
.endc
.end
