switch_driver hold-time limit with cmp held high for 3 us

* cmp is high from the start and low from 0.8 to 1.0 us, which gives the two delay
* edges. It is then held high from 1.0 to 4.0 us. The inductor current stays positive
* through the held window, so every forced pulse moves lx.

* A switch counts as off below 0.6 V of gate drive, where it conducts about 1 mA or less.
.param vt_off=0.6
.csparam supply={vdd}
.csparam vt_off={vt_off}

* SUPPLY
* The supply ramps from zero so that the operating point has every latch at rest.
Vsupply vdd 0 PWL(0 0 10n {vdd})

* INPUTS
Vcmp cmp_source 0 PWL(0 0 10n {vdd} 0.8u {vdd} 0.802u 0 1.0u 0 1.002u {vdd} 4.0u {vdd} 4.002u 0)
Rcmp cmp_source cmp 1k
Ccmp cmp 0 50f
Ven en_source 0 PWL(0 0 20n 0 22n {vdd})
Ren en_source en 1k
Cen en 0 50f
Vready ready_source 0 PWL(0 0 50n 0 52n {vdd})
Rready ready_source ready 1k
Cready ready 0 50f

* REFERENCE
* ibias comes from the bias block as in the whole circuit, so the driver sees the
* spread of its reference over the corners. The other sinks feed input mirrors.
XBIAS active bias_ready ib_ota ib_out ib_rep ib_cmp ibias vdd 0 bias
XCready bias_ready 0 cparasitic c=20f
XLOTA ib_ota ib_ota vdd vdd sg13_hv_pmos w=40u l=1u ng=4
XLOUT ib_out ib_out vdd vdd sg13_hv_pmos w=40u l=1u ng=4
XLREP ib_rep ib_rep vdd vdd sg13_hv_pmos w=40u l=1u ng=4
XLCMP ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=40u l=1u ng=4

* LOAD
* out ramps with the supply so that the inductor starts with no current.
Vlx lx lx_sense 0
Lbuck lx_sense lx_mid 56u
Rbuck lx_mid out 17.6
Vout out 0 PWL(0 0 10n 1.25)
Cout out 0 20p
Cactive active 0 200f

X1 cmp en ready lx active ibias vdd 0 switch_driver

.control
save v(lx) v(cmp) v(x1.gp) v(x1.gn) v(active) i(vsupply) i(vlx)
tran 0.2n 4.2u 0 1n

let half = supply/2
let p_off = supply - vt_off
let t_hold_end = 4.0u
let n_off = vt_off

* SENTINELS
* A failed measure keeps the value below, which every check rejects.
let t_lx_rise = -1
let t_lx_fall = -1
let t_cmp_fall = -1
let t_cmp_rise = -1
let t_f1 = -1
let t_f2 = -1
let t_f3 = -1
let t_r1 = -1
let t_r2 = -1
let t_gp_off = -1
let t_gn_on = -1
let t_gn_off = -1
let t_gp_on = -1
let iavg_supply = 0
let iavg_lx = 0

* DELAY EDGES
meas tran t_cmp_fall when v(cmp)=$&half fall=1
meas tran t_lx_fall when v(lx)=$&half fall=1 td=0.7u
meas tran t_cmp_rise when v(cmp)=$&half rise=2
meas tran t_lx_rise when v(lx)=$&half rise=1 td=0.9u

* FORCED PULSES
meas tran t_f1 when v(lx)=$&half fall=1 td=1.01u
meas tran t_r1 when v(lx)=$&half rise=1 td=1.01u
meas tran t_f2 when v(lx)=$&half fall=2 td=1.01u
meas tran t_r2 when v(lx)=$&half rise=2 td=1.01u
meas tran t_f3 when v(lx)=$&half fall=3 td=1.01u

* PULSE COUNT
* Falling edges of lx inside the held window. Counted from the waveform, since a
* measure of an edge that does not exist would fail.
let lx_high = v(lx) gt half
let points = length(lx_high)
let lx_later = lx_high[1,points-1]
let lx_earlier = lx_high[0,points-2]
let t_later = time[1,points-1]
let t_window_start = t_lx_rise + 10n
let in_window = (t_later gt t_window_start) * (t_later lt t_hold_end)
let falls = (lx_earlier - lx_later) gt 0.5
let pulse_count = mean(falls*in_window)*length(falls)

* DEAD TIME AT THE FIRST FORCED PULSE
* The window opens just before that pulse, wherever t_hold puts it.
let t_gates_from = t_f1 - 20n
meas tran t_gp_off when v(x1.gp)=$&p_off rise=1 td=$&t_gates_from
meas tran t_gn_on when v(x1.gn)=$&n_off rise=1 td=$&t_gates_from
meas tran t_gn_off when v(x1.gn)=$&n_off fall=1 td=$&t_gates_from
meas tran t_gp_on when v(x1.gp)=$&p_off fall=1 td=$&t_gates_from

* DRIVER CURRENT WITH NO SWITCHING
* The PMOS switch carries the inductor current from vdd, so it is taken out.
let t_quiet_start = t_r1 + 100n
let t_quiet_end = t_f2 - 20n
meas tran iavg_supply avg i(vsupply) from=$&t_quiet_start to=$&t_quiet_end
meas tran iavg_lx avg i(vlx) from=$&t_quiet_start to=$&t_quiet_end

* CHARGE OF ONE SWITCHING CYCLE
* Supply charge over the first forced pulse, less the inductor charge carried by the
* PMOS switch and the quiet current. It holds gate charge, chain crowbar and lx charging.
let qcycle_supply = 0
let qcycle_switch = 0
let t_cycle_start = t_f1 - 30n
let t_cycle_end = t_r1 + 50n
let p_on_level = supply - 0.3
let p_conducting = v(lx) gt p_on_level
let i_switch = i(vlx)*p_conducting
meas tran qcycle_supply integ i(vsupply) from=$&t_cycle_start to=$&t_cycle_end
meas tran qcycle_switch integ i_switch from=$&t_cycle_start to=$&t_cycle_end

* SWITCH RESISTANCE
* PMOS over the quiet interval, NMOS in the middle of the first forced pulse.
let vavg_lx = 0
let v_lx_low = 1
let i_lx_low = 0
let t_mid = (t_f1 + t_r1)/2
meas tran vavg_lx avg v(lx) from=$&t_quiet_start to=$&t_quiet_end
meas tran v_lx_low find v(lx) at=$&t_mid
meas tran i_lx_low find i(vlx) at=$&t_mid

* CHECKS
let ok = 1
if t_cmp_fall < 0 | t_lx_fall < 0 | t_lx_fall > 0.9u
  echo "error: falling delay edge not found"
  let ok = 0
end
if t_cmp_rise < 0 | t_lx_rise < 0 | t_lx_rise > 1.1u
  echo "error: rising delay edge not found"
  let ok = 0
end
if t_f1 < 0 | t_r1 < 0 | t_f2 < 0 | t_r2 < 0 | t_f3 < 0 | t_r2 > t_hold_end
  echo "error: fewer than two forced pulses in the held window"
  let ok = 0
end
if pulse_count < 1.5
  echo "error: pulse count below the measured pulses"
  let ok = 0
end
if t_gp_off < 0 | t_gn_on < 0 | t_gn_off < 0 | t_gp_on < 0
  echo "error: gate edges not found"
  let ok = 0
end
if t_gp_off > t_r1 | t_gn_off > t_r1 | t_gp_off < t_f1 - 20n
  echo "error: gate edges do not belong to the first forced pulse"
  let ok = 0
end
if iavg_supply = 0 | iavg_lx = 0
  echo "error: supply current not measured"
  let ok = 0
end
if qcycle_supply = 0 | qcycle_switch = 0
  echo "error: cycle charge not measured"
  let ok = 0
end
if vavg_lx = 0 | v_lx_low > 0 | i_lx_low < 5m | iavg_lx < 5m
  echo "error: switch resistance not measured"
  let ok = 0
end

* FIGURES
if ok = 1
  let pulses = pulse_count
  let thold_ns = (t_f1 - t_lx_rise)*1e9
  let thold2_ns = (t_f2 - t_r1)*1e9
  let restart_error_pct = 100*abs(thold2_ns - thold_ns)/thold_ns
  let pulse_ns = (t_r1 - t_f1)*1e9
  let spacing_ns = (t_f2 - t_f1)*1e9
  if pulses > 2.5
    let spacing2_ns = (t_f3 - t_f2)*1e9
    if abs(spacing2_ns - spacing_ns) > 0.02*spacing_ns
      echo "error: forced pulses not evenly spaced"
      let ok = 0
    end
  end
  let dead_pn_ns = (t_gn_on - t_gp_off)*1e9
  let dead_np_ns = (t_gp_on - t_gn_off)*1e9
  let delay_rise_ns = (t_lx_rise - t_cmp_rise)*1e9
  let delay_fall_ns = (t_lx_fall - t_cmp_fall)*1e9
  let delay_ns = delay_rise_ns
  if delay_fall_ns > delay_rise_ns
    let delay_ns = delay_fall_ns
  end
  let idd_ma = (-iavg_supply - iavg_lx)*1e3
  let qcycle_pc = (-qcycle_supply - qcycle_switch - (iavg_lx + iavg_supply)*(t_cycle_end - t_cycle_start))*1e12
  let idd_switching_ma = idd_ma + qcycle_pc*1e-12*1.2e6*1e3
  let ron_p_ohm = (supply - vavg_lx)/iavg_lx
  let ron_n_ohm = -v_lx_low/i_lx_low
end
if ok = 1
  print thold_ns thold2_ns pulse_ns spacing_ns pulses
  print restart_error_pct dead_pn_ns dead_np_ns
  * both transitions are judged as dead_time_ns
  let dead_time_ns = dead_pn_ns
  print dead_time_ns
  let dead_time_ns = dead_np_ns
  print dead_time_ns
  print delay_ns delay_rise_ns delay_fall_ns idd_ma
  print qcycle_pc idd_switching_ma ron_p_ohm ron_n_ohm
end
rusage time
.endc

.end
