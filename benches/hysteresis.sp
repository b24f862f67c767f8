current hysteresis band of the sense chain
* The linear stage holds out at 2 env_dc while a load current ramps through the band both ways.
* The trip points are read as the current out of the linear stage, load resistor included.

* RAMP
* From -10 mA the load current ramps up and then down, fast between the windows and slowly
* through them. A trip point read outside its window, or less than guard after it opens, is an
* error and no figure is printed.
* The windows hold both trip points of every band from 8.4 to 14.0 mA whose centre is within
* 1.5 mA of zero. Over the corners the trip points sit at 4.9 to 6.5 mA either way, and the
* 20 samples at slow_cold have centres from -0.84 to 0.78 mA.
* cmp crosses vdd/2 about 50 to 57 ns after the trip (slow_hot the longest, with the replica
* drain loops in the sense path), from the band read at 0.5, 1 and 2 mA/us at typ, slow_hot and
* fast_cold. At 1 mA/us this widens the band by 0.10 to 0.11 mA, about 1% of 11.2 mA.
.param i_start=-10m
.param up_from=2.5m up_to=8.5m
.param down_from=-2.5m down_to=-8.5m
.param slow=1k fast=20k                                          ; A/s
.param env_dc=0.625
.param env_also=0                                                ; a second level away from 0.625 V, or none
.param guard=200n                                                ; lag of the sense chain after the fast slope
.param t_up_from={(up_from - i_start)/fast}
.param t_up_to={t_up_from + (up_to - up_from)/slow}
.param t_down_from={t_up_to + (up_to - down_from)/fast}
.param t_down_to={t_down_from + (down_from - down_to)/slow}
.csparam supply={vdd}
.csparam guard={guard}
.csparam t_up_from={t_up_from}
.csparam t_up_to={t_up_to}
.csparam t_down_from={t_down_from}
.csparam t_down_to={t_down_to}
.csparam level={env_dc}
.csparam second_level={env_also}

* SUPPLY AND ENABLE
* The supply is on and the run starts from its operating point, not from zero. There is no
* driver latch to settle here, and at -10 mA cmp has only one state.
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens active 1k
XCWA active 0 cparasitic c=100f

* ENVELOPE FROM 50 OHM
Venv envs 0 {env_dc}
Rsrc envs env 50

* TRIM AT MID-CODE 100
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

* DEVICE UNDER TEST
.include circuits/bias.spice
.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active wide ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
XCMP sense sref trim2 trim1 trim0 cmp active ib_cmp vdd 0 comparator
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XDRVLOAD ib_drv ib_drv vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2
Ccmp cmp 0 50f

* LOAD RETURNED TO 2 ENV_DC, PLUS THE RAMP
Cl out 0 20p
Vpin out pin 0
Rl pin ret 22
Vret ret 0 {2*env_dc}
Vramp pin ramp 0
Iramp ramp 0 pwl(0 {i_start} {t_up_from} {up_from} {t_up_to} {up_to} {t_down_from} {down_from} {t_down_to} {down_to})

* The operating point starts from out and both replica drains at 2 env_dc. Without it, at
* slow_cold it needed ngspice's transient fallback.
.nodeset v(out)={2*env_dc} v(dp)={2*env_dc} v(dn)={2*env_dc}

* A tighter truncation limit, first-order integration and a 5 ns step ceiling, because runs
* stopped with "timestep too small" at slow comparator decisions. A Newton iterate far from
* the solution can leave a NaN from the kit's PSP model (doc/failures/bench-timestep-collapse.md).
.option trtol=3 maxord=1

.control
save v(cmp) i(vpin)

* OUTPUT LEVELS
* Away from env_dc = 0.625 V a last run at 0.625 V gives each trip point's reference. Where
* env_also is set, a run at that level comes between them and gives its trip points alone,
* so that one deck run gives the model three levels.
set levels = ( $&level )
set count = 1
if abs(level - 0.625) > 1e-6
  set levels = ( $&level 0.625 )
  set count = 2
  if second_level > 0
    set levels = ( $&level $&second_level 0.625 )
    set count = 3
  end
end
set pass = 1
foreach run_level $levels
  alterparam env_dc=$run_level
  reset
  tran 2n $&t_down_to 0 5n

  let half = supply/2
  let ok = 1

  * SENTINELS
  let t_rise = -1
  let t_fall = -1
  let cmp_up_from = -1
  let cmp_up_to = -1
  let cmp_down_from = -1
  let iup = 1e3
  let idown = 1e3

  * EDGES
  meas tran t_rise when v(cmp)=$&half rise=1
  if t_rise < 0
    echo "error: cmp did not rise"
    let ok = 0
    let t_rise = 0
  end
  meas tran t_fall when v(cmp)=$&half fall=1 td=$&t_rise
  if t_fall < 0
    echo "error: cmp did not fall after it rose"
    let ok = 0
  end

  * WINDOWS
  let rise_from = t_up_from + guard
  let fall_from = t_down_from + guard
  if t_rise < rise_from | t_rise > t_up_to
    echo "error: upper trip point outside its slow window"
    let ok = 0
  end
  if t_fall < fall_from | t_fall > t_down_to
    echo "error: lower trip point outside its slow window"
    let ok = 0
  end

  * LEVELS AT THE WINDOW EDGES
  meas tran cmp_up_from find v(cmp) at=$&t_up_from
  meas tran cmp_up_to find v(cmp) at=$&t_up_to
  meas tran cmp_down_from find v(cmp) at=$&t_down_from
  let cmp_end = v(cmp)[length(v(cmp)) - 1]
  if cmp_up_from < 0 | cmp_up_from > half | cmp_up_to < half | cmp_down_from < half | cmp_end > half
    echo "error: cmp not at its level at a window edge"
    let ok = 0
  end

  * BAND
  if ok = 1
    meas tran iup find i(vpin) at=$&t_rise
    meas tran idown find i(vpin) at=$&t_fall
    if abs(iup) > 1 | abs(idown) > 1
      echo "error: trip current not measured"
      let ok = 0
    end
  end
  if $pass = 1
    if ok = 1
      let band_ma = (iup - idown)*1000
      let band_ok = abs(band_ma/11.2 - 1) le 0.25
      let band_up_ma = iup*1000
      let band_down_ma = idown*1000
      print band_ma band_ok band_up_ma band_down_ma
    end
    set level_ok = "$&ok"
    set level_up = "$&iup"
    set level_down = "$&idown"
  end
  if $pass = 2 & $count = 3
    if ok = 1
      let also_up_ma = iup*1000
      let also_down_ma = idown*1000
      print also_up_ma also_down_ma
    end
  end
  if $pass = $count & $count > 1
    if ok = 1 & $level_ok = 1
      let trip_up_shift_pct = 100*($level_up/iup - 1)
      let trip_down_shift_pct = 100*($level_down/idown - 1)
      print trip_up_shift_pct trip_down_shift_pct
    else
      echo "error: no trip point shift without both runs"
    end
  end
  let next_pass = $pass + 1
  set pass = "$&next_pass"
end
rusage time
.endc
.end
