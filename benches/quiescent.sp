quiescent supply current, load removed, 0.625 V at the input

* WINDOW
* With no load the buck still switches, about once a microsecond, in its band about zero
* current. The supply current is averaged over whole switching cycles, from the first rising
* edge of lx after settle to the last one, and a run with fewer than cycles of them gives no
* figure. settle leaves out the first cycle, which starts from the initial state and reads up
* to 17 uA low (slow_hot). The second edge after settle comes by 2.3 us at every corner.
.param stop=2.6u settle=0.5u cycles=1
.csparam stop={stop}
.csparam settle={settle}
.csparam edges={cycles + 1}
.csparam supply={vdd}

* START
* The run starts near its steady state, as the power_down and tracking decks do: supply on,
* en high, the bias ready timer charged, out at twice env and the inductor empty. The kit's
* cap_cmim holds its capacitor behind 55 mohm on its own node 1, which is where the timer's
* charge is given.
.ic v(xdut.xbias.xcr.1)={vdd} v(en)={vdd} v(out)={2*0.625}

* SUPPLY
Vdd vdd 0 {vdd}

* ENABLE AND TRIM PINS
Ven ens 0 {vdd}
Ren ens en 1k
XPAD1 en 0 cparasitic c=200f
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* ENVELOPE FROM 50 OHM
Venv envs 0 0.625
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

* INDUCTOR, NO LOAD BUT THE PA PIN
Lbuck lx lmid 56u ic=0
Rbuck lmid out 17.6
Cl out 0 20p

* A tighter truncation limit and a 1 ns step ceiling, because runs stopped with "timestep too
* small" at slow comparator decisions and at the driver's edges. A Newton iterate far from the
* solution can leave a NaN from the kit's PSP model (doc/failures/bench-timestep-collapse.md).
.option trtol=3

.control
save v(lx) v(out) i(vdd)
tran 1n $&stop 0 1n uic

let half = supply/2
let ok = 1

* SENTINELS
* A failed measure keeps the value below, which every check rejects.
let t_first = -1
let t_enough = -1
let t_last = -1
let idd = 1e3
let vout = -1e3

* WHOLE SWITCHING CYCLES
meas tran t_first when v(lx)=$&half rise=1 td=$&settle
meas tran t_enough when v(lx)=$&half rise=$&edges td=$&settle
meas tran t_last when v(lx)=$&half rise=last td=$&settle
if t_first < 0 | t_enough < 0 | t_last < t_enough
  echo "error: too few rising edges of lx after settle"
  let ok = 0
end

if ok = 1
  meas tran idd avg i(vdd) from=$&t_first to=$&t_last
  meas tran vout avg v(out) from=$&t_first to=$&t_last
  if abs(idd) > 1 | abs(vout) > 1e2
    echo "error: supply current not measured"
    let ok = 0
  end
end

if ok = 1
  let idd_ma = -idd*1000
  let out_v = vout
  print idd_ma out_v
end
rusage time
.endc
.end
