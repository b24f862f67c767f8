closed-loop response of the linear stage into 22 ohm unless rload is set
.param rload=22

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD2 ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* INPUT FROM 50 OHM
Venv envs 0 dc 0.625 ac 1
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
ac dec 50 10k 1g
let gain = db(v(out)/v(envs))
meas ac g0 find gain at=10k
let drop = g0 - gain
meas ac f1db when drop=1 cross=1
meas ac f3db when drop=3 cross=1
meas ac peak max gain
let bw1db_mhz = f1db/1e6
let bw3db_mhz = f3db/1e6
let gain_db = g0
let peaking_db = peak - g0
print bw1db_mhz bw3db_mhz gain_db peaking_db
set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat gain
rusage time
.endc
.end
