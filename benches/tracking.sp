tracking of a sine envelope into 22 ohm, the 500 kHz test waveform unless fenv is set
.param rload=22 fenv=500k tmax=0.7n
.csparam tmax={tmax}

* START
* The run starts near its steady state, as the power_down deck does: supply on, en high,
* the bias ready timer charged, out at twice env and the inductor at about its current at
* the start of an envelope period (33.6 mA at typ from zero). The start from zero is judged
* by the startup and power_down benches. The kit's cap_cmim holds its capacitor behind
* 55 mohm on its own node 1, which is where the timer's charge is given.
.param il_start=35m
.ic v(xdut.xbias.xcr.1)={vdd} v(en)={vdd} v(out)={2*0.625}

* SUPPLY
Vdd vdd 0 {vdd}

* ENABLE AND TRIM PINS
* Enable is held high through 1 kohm, trim at mid-code 100.
Ven ens 0 {vdd}
Ren ens en 1k
XPAD1 en 0 cparasitic c=200f
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* ENVELOPE FROM 50 OHM
Venv envs 0 sin(0.625 0.5 {fenv})
Rsrc envs env 50
XPAD2 env 0 cparasitic c=200f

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
Rl out 0 {rload}
Cl out 0 20p

.control
save v(out) v(env) v(lx) i(vdd) i(vil)
tran 1n 8u 0 $&tmax uic
linearize v(out) v(env) v(lx) i(vdd) i(vil)
set wr_singlescale
set wr_vecnames
wrdata tracking.dat v(out) v(env) v(lx) i(vdd) i(vil)
rusage time
.endc
.end
