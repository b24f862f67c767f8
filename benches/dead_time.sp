switch_driver dead time at one cmp edge each way

* cmp falls at 120 ns and rises at 180 ns, well inside t_hold, so no forced pulse
* comes. The inductor is a current source at 40 mA, the current of the first forced
* pulse in the hold bench at fast_cold, because over the 120 ns around the two edges it
* would move by under 3 mA.

* A switch counts as off below 0.6 V of gate drive, where it conducts about 1 mA or less.
.param vt_off=0.6
.csparam supply={vdd}
.csparam vt_off={vt_off}

* SUPPLY
* The supply ramps from zero so that the operating point has every latch at rest.
Vsupply vdd 0 PWL(0 0 10n {vdd})

* INPUTS
Vcmp cmp_source 0 PWL(0 0 10n {vdd} 120n {vdd} 122n 0 180n 0 182n {vdd})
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
* The current builds up once the PMOS switch is on, and then holds.
Vlx lx lx_sense 0
Iinductor lx_sense out PWL(0 0 60n 0 100n 40m)
Vout out 0 PWL(0 0 10n 1.25)
Cout out 0 20p
Cactive active 0 200f

X1 cmp en ready lx active ibias vdd 0 switch_driver

.control
save v(lx) v(cmp) v(x1.gp) v(x1.gn) i(vlx)
tran 0.2n 240n 0 1n

let p_off = supply - vt_off
let n_off = vt_off

* SENTINELS
* A failed measure keeps the value below, which the checks reject.
let t_gp_off = -1
let t_gn_on = -1
let t_gn_off = -1
let t_gp_on = -1
let i_switched = 0

* GATE EDGES
* PMOS off to NMOS on after cmp falls, NMOS off to PMOS on after cmp rises.
meas tran t_gp_off when v(x1.gp)=$&p_off rise=1 td=110n
meas tran t_gn_on when v(x1.gn)=$&n_off rise=1 td=110n
meas tran t_gn_off when v(x1.gn)=$&n_off fall=1 td=170n
meas tran t_gp_on when v(x1.gp)=$&p_off fall=1 td=170n
meas tran i_switched find i(vlx) at=119n

* CHECKS
let ok = 1
if t_gp_off < 120n | t_gn_on < t_gp_off | t_gn_on > 180n
  echo "error: falling-edge gate transitions not found"
  let ok = 0
end
if t_gn_off < 180n | t_gp_on < t_gn_off | t_gp_on > 240n
  echo "error: rising-edge gate transitions not found"
  let ok = 0
end
if i_switched < 35m
  echo "error: inductor current not established"
  let ok = 0
end

* FIGURES
if ok = 1
  let dead_pn_ns = (t_gn_on - t_gp_off)*1e9
  let dead_np_ns = (t_gp_on - t_gn_off)*1e9
  print dead_pn_ns dead_np_ns
  * both transitions are judged as dead_time_ns
  let dead_time_ns = dead_pn_ns
  print dead_time_ns
  let dead_time_ns = dead_np_ns
  print dead_time_ns
end
rusage time
.endc

.end
