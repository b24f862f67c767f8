loop gain of the linear stage, broken at fb by voltage and current injection
.param rload=22

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD2 ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* INPUT
Venv envs 0 0.625
Rsrc envs env 50

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

* LINEAR STAGE, LOOP BROKEN AT THE OTA INPUT
* Near crossover the divider with its feed-forward capacitor and the input pair's gate are
* both kilohms, so one injection alone reads the margin high. Vinj and Iinj take turns
* (Middlebrook), and T = (Tv Ti - 1)/(Tv + Ti + 2).
XOTA env inn gp gn active ib_ota vdd 0 ota
XOUT gp gn out fb dp dn active wide ib_out vdd 0 output_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
Vinj inn fb dc 0 ac 1
Iinj 0 inn dc 0 ac 0

* LOAD RETURNED TO 1.25 V
Rl out ret {rload}
Vret ret 0 1.25
Cl out 0 20p

.control
op
print v(out) v(gp) v(gn) v(fb) i(vdd)

* TWO INJECTIONS
* tv = -v(fb)/v(inn) with Vinj driving, iy = i(vinj) with Iinj driving: iy flows on into
* the divider side, the rest into the OTA input.
define ti(iy) iy/(1 - iy)
define loopgain(tv, iy) (tv*ti(iy) - 1)/(tv + ti(iy) + 2)
define phase_deg(t) 180*cph(t)/pi

* VOLTAGE INJECTION
ac dec 40 1k 2g
let tv = -v(fb)/v(inn)

* CURRENT INJECTION
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 2g
let t = loopgain(ac1.tv, i(vinj))
let tdb = db(t)
let tph = phase_deg(t)
meas ac a0 find tdb at=1k
meas ac ugf when tdb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu

* SINGLE INJECTION, FOR COMPARISON
let tvdb = db(ac1.tv)
let tvph = phase_deg(ac1.tv)
meas ac ugf_v when tvdb=0 fall=last
meas ac phu_v find tvph when tvdb=0 fall=last
let pm_single_deg = 180 + phu_v

* CLOSED-LOOP PEAKING THAT T PREDICTS
let tcl = db(t/(1 + t))
meas ac tcl0 find tcl at=1k
meas ac tclmax max tcl
let peak_predicted_db = tclmax - tcl0
print a0 ugf_mhz pm_deg pm_single_deg peak_predicted_db

* NO LOAD, 20 PF ALONE
alter rl resistance = 1e12
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 2g
let tv0 = -v(fb)/v(inn)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 2g
let t0 = loopgain(ac3.tv0, i(vinj))
let t0db = db(t0)
let t0ph = phase_deg(t0)
meas ac ugf0 when t0db=0 fall=last
meas ac phu0 find t0ph when t0db=0 fall=last
let pm_noload_deg = 180 + phu0
print pm_noload_deg
rusage time
.endc
.end
