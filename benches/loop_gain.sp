loop gain of the linear stage, broken at fb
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

* LINEAR STAGE, LOOP OPEN AT THE OTA INPUT
XOTA env inn gp gn active ib_ota vdd 0 ota
XOUT gp gn out fb dp dn active ib_out vdd 0 output_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
Vinj fb inn dc 0 ac 1

* LOAD RETURNED TO 1.25 V
Rl out ret {rload}
Vret ret 0 1.25
Cl out 0 20p

.control
op
print v(out) v(gp) v(gn) v(fb) i(vdd)
ac dec 40 1k 2g
let t = -v(fb)/v(inn)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac ugf when tdb=0
meas ac a0 find tdb at=1k
let ph_at = tph
meas ac phu find tph when tdb=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
print a0 ugf_mhz pm_deg
rusage time
.endc
.end
