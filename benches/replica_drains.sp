replica drains against out over the output current range
* The linear stage holds out at 2 env_dc while a load current is swept from the sink peak to
* the source peak. dp and dn must stay within bound of out. The figures give the source and
* sink currents up to which each drain stays within bound, and each drain's largest error
* where the trip points lie (load current within 10 mA).
.param env_dc=0.625
.param sink=-50m source=100m step=1m                             ; peak output currents
.param bound=10m                                                 ; V
.param trip_region=10m
.csparam sink={sink}
.csparam source={source}
.csparam step={step}
.csparam bound={bound}
.csparam trip_region={trip_region}

* SUPPLY, ENABLE AND ENVELOPE
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
Venv envs 0 {env_dc}
Rsrc envs env 50

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

* DEVICE UNDER TEST
.include circuits/bias.spice
.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active wide ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XCMPLOAD ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XDRVLOAD ib_drv ib_drv vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2

* LOAD RETURNED TO 2 ENV_DC, PLUS THE SWEPT CURRENT
Rl out ret 22
Vret ret 0 {2*env_dc}
Vload out load 0
Iload load 0 0

.control
save v(dp) v(dn) v(out) i(vload)
dc Iload $&sink $&source $&step

let current = i(vload)
let dp_error = abs(v(dp) - v(out))
let dn_error = abs(v(dn) - v(out))

* FOLLOWING RANGE
* The first sweep point outside bound on each side of zero current ends the range. A
* drain that follows over the whole sweep gives the sweep's end, and one that is outside
* bound at zero current gives 0.
let bad_source = (dp_error gt bound) & (current ge 0)
let bad_sink = (dn_error gt bound) & (current le 0)
let first_source = vecmin(current*bad_source + 1*(1 - bad_source))
let first_sink = vecmax(current*bad_sink - 1*(1 - bad_sink))
let dp_follows_ma = 1000*source
if first_source < 1
  let dp_follows_ma = 1000*(first_source - step)*(first_source gt step/2)
end
let dn_follows_ma = -1000*sink
if first_sink > -1
  let dn_follows_ma = -1000*(first_sink + step)*(first_sink lt -step/2)
end

* ERROR WHERE THE TRIP POINTS LIE
let near = abs(current) le trip_region
let dp_trip_error_mv = 1000*vecmax(dp_error*near)
let dn_trip_error_mv = 1000*vecmax(dn_error*near)

if length(current) < 3 | vecmax(near) < 1
  echo "error: the sweep did not run through the trip region"
else
  print dp_follows_ma dn_follows_ma dp_trip_error_mv dn_trip_error_mv
end
rusage time
.endc
.end
