quiescent supply current, load removed, 0.625 V at the input

* SUPPLY
* The run starts from zero with the supply ramping, so no operating point is needed.
Vdd vdd 0 pwl(0 0 0.3u {vdd})

* ENABLE AND TRIM PINS
Ven ens 0 pwl(0 0 0.4u 0 0.405u {vdd})
Ren ens en 1k
XPAD1 en 0 cparasitic c=200f
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* ENVELOPE FROM 50 OHM
Venv envs 0 0.625
Rsrc envs env 50
XPAD2 env 0 cparasitic c=200f

.include circuits/hilotrack.spice
XDUT env out lx en trim2 trim1 trim0 vdd 0 hilotrack

* INDUCTOR, NO LOAD BUT THE PA PIN
Lbuck lx lmid 56u
Rbuck lmid out 17.6
Cl out 0 20p

* A tighter truncation limit and a 1 ns step ceiling, because runs stopped with "timestep too
* small" at slow comparator decisions and at the driver's edges. A Newton iterate far from the
* solution can leave a NaN from the kit's PSP model (doc/failures/bench-timestep-collapse.md).
.option trtol=3

.control
tran 1n 12u 0 1n uic
meas tran idd avg i(vdd) from=6u to=12u
meas tran vout avg v(out) from=6u to=12u
let idd_ma = -idd*1000
let out_v = vout
print idd_ma out_v
rusage time
.endc
.end
