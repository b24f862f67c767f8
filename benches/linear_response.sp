linear stage for the model: lag, output impedance against load current, output noise

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* INPUT FROM 50 OHM
Venv envs 0 dc 0.625 ac 0
Rsrc envs env 50

.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
XCMP sense sref trim2 trim1 trim0 cmp active ib_cmp vdd 0 comparator
Ccmp cmp 0 50f

* TRIM AT MID-CODE 100
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* LOAD
* A DC current drawn from out sets the linear stage's current. The buck carries the rest of
* the PA current in the whole circuit, so no resistor is returned to out here.
Cl out 0 20p
Iload out 0 dc 0 ac 1

.control

* SUPPLY AT REST
* Every block but the driver, with no load current. XLOAD3 stands for the driver's mirror.
op
let static_ma = -i(vdd)*1000
print static_ma

* OUTPUT NOISE
* Integrated from 1 kHz to 20 MHz, the band of a 5 MHz LTE envelope and its images. It runs
* first so that its plots are noise1 and noise2. KLU is not used, because it breaks .noise.
noise v(out) venv dec 20 1k 20meg
let noise_uv = noise2.onoise_total*1e6
let noise_nv_1meg = noise1.onoise_spectrum[60]*1e9
let noise_check_hz = noise1.frequency[60]
print noise_uv noise_nv_1meg noise_check_hz

* LAG FROM ENV TO OUT
* Phase at 500 kHz, with no load current.
alter @venv[acmag] = 1
alter @iload[acmag] = 0
ac lin 1 500k 500k
let h = v(out)/v(envs)
let gain = mag(h)
let lag_ns = -cph(h)/(2*pi*500e3)*1e9
print gain lag_ns

* OUTPUT IMPEDANCE AND STATIC ERROR
* One operating point and one AC point at 1 MHz for each load current. The imaginary part
* of the closed-loop output impedance is the inductance that the class-AB crossover raises.
alter @venv[acmag] = 0
alter @iload[acmag] = 1
foreach current -40m -20m -10m -5m -2m -1m 0 1m 2m 5m 10m 20m 40m 60m 80m
  alter @iload[dc] = $current
  op
  let static_mv = (v(out) - 2*v(env))*1000
  set static = "$&static_mv"
  ac lin 1 1meg 1meg
  let z = -v(out)
  let resistance = real(z)
  let inductance_nh = imag(z)/(2*pi*1e6)*1e9
  echo output_impedance $current $static $&resistance $&inductance_nh
end
rusage time
.endc
.end
