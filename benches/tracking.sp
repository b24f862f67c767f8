tracking of a sine envelope into 22 ohm, the 500 kHz test waveform unless fenv is set
.param rload=22 fenv=500k tmax=0.7n
.csparam tmax={tmax}

* SUPPLY
* The run starts from zero with the supply ramping, so no operating point is needed.
Vdd vdd 0 pwl(0 0 0.3u {vdd})

* ENABLE AND TRIM PINS
* Enable rises at 0.4 us through 1 kohm, trim at mid-code 100.
Ven ens 0 pwl(0 0 0.4u 0 0.405u {vdd})
Ren ens en 1k
XPAD1 en 0 cparasitic c=200f
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* ENVELOPE FROM 50 OHM
Venv envs 0 sin(0.625 0.5 {fenv})
Rsrc envs env 50
XPAD2 env 0 cparasitic c=200f

.include circuits/hilotrack.spice
XDUT env out lx en trim2 trim1 trim0 vdd 0 hilotrack

* INDUCTOR OFF CHIP, Q OF 20 AT 1 MHZ
Lbuck lx lmid 56u
Rbuck lmid lsense 17.6
Vil lsense out 0

* PA LOAD
Rl out 0 {rload}
Cl out 0 20p

.control
tran 1n 12u 0 $&tmax uic
linearize v(out) v(env) v(lx) i(vdd) i(vil)
set wr_singlescale
set wr_vecnames
wrdata tracking.dat v(out) v(env) v(lx) i(vdd) i(vil)
rusage time
.endc
.end
