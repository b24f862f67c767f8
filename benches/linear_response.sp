linear stage for the model: lag, output impedance against load current, output noise

* SUPPLY AND BIAS
* The transient starts from zero with the supply on, as the whole-circuit decks do, and
* settles before the ramp at 1.5 us.
Vdd vdd 0 dc {vdd}
Ven active 0 dc {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* INPUT FROM 50 OHM
Venv envs 0 dc 0.625 ac 0
Rsrc envs env 50

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active wide ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
XCMP sense sref trim2 trim1 trim0 cmp active ib_cmp vdd 0 comparator
Ccmp cmp 0 50f

* TRIM AT MID-CODE 100
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* LOAD
* A current drawn from out sets the linear stage's current. The buck carries the rest of
* the PA current in the whole circuit, so no resistor is returned to out here. In the
* transient the current ramps from -50 to 90 mA and back at 100 mA/us, about the slope at
* which the test waveform's linear-stage current crosses zero.
Cl out 0 20p
Iload out 0 dc 0 ac 0 pwl(0 -50m 1.5u -50m 2.9u 90m 3.4u 90m 4.8u -50m 5.3u -50m)
.param ramp_up=1.5u ramp_down=3.4u slope=100e3
.csparam ramp_up={ramp_up}
.csparam ramp_down={ramp_down}
.csparam slope={slope}

* A tighter truncation limit, first-order integration and a 2 ns step ceiling for the
* transient, because a Newton iterate far from the solution can leave a NaN from the kit's
* PSP model (doc/failures/bench-timestep-collapse.md).
.option trtol=3 maxord=1

.control

* SUPPLY AT REST
* Every block but the driver, with no load current. XLOAD3 stands for the driver's mirror.
op
let static_ma = -i(vdd)*1000
print static_ma

* OUTPUT NOISE
* Integrated from 1 kHz to 20 MHz, the band of a 5 MHz LTE envelope and its images. It runs
* ahead of the other analyses so that its plots are noise1 and noise2. KLU is not used, because it breaks .noise.
noise v(out) venv dec 20 1k 20meg
let noise_uv = noise2.onoise_total*1e6
let noise_nv_1meg = noise1.onoise_spectrum[60]*1e9
let noise_check_hz = noise1.frequency[60]
print noise_uv noise_nv_1meg noise_check_hz

* LAG FROM ENV TO OUT
* Phase at 500 kHz, with no load current.
alter @venv[acmag] = 1
ac lin 1 500k 500k
let h = v(out)/v(envs)
let gain = mag(h)
let lag_ns = -cph(h)/(2*pi*500e3)*1e9
print gain lag_ns

* OUTPUT ERROR AGAINST LOAD CURRENT
* The error is read on the rising and the falling ramp at each current of the table. Their
* mean is the static error, and half their difference over the slope is the inductance of
* the output. It is a transient, because an operating point at each current failed to
* converge at some currents and corners.
save v(out) v(env)
tran 1n 4.8u 0 2n uic
let error_mv = (v(out) - 2*v(env))*1000
foreach current -40m -20m -10m -5m -2m -1m 0 1m 2m 5m 10m 20m 40m 60m 80m
  let now = $current
  let t_rising = ramp_up + (now + 50m)/slope
  let t_falling = ramp_down + (90m - now)/slope
  meas tran rising_mv find error_mv at=$&t_rising
  meas tran falling_mv find error_mv at=$&t_falling
  let static = (rising_mv + falling_mv)/2
  let inductance_nh = (falling_mv - rising_mv)*1e-3/(2*slope)*1e9
  echo output_impedance $current $&static $&inductance_nh
end
rusage time
.endc
.end
