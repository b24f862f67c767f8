current hysteresis band of the sense chain
* The linear stage holds out at 1.25 V while a load current ramps through the band both ways.

* SUPPLY AND ENABLE
* The run starts from zero with the supply ramping, so no operating point is needed.
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Ven ens 0 pwl(0 0 0.6u 0 0.605u {vdd})
Ren ens active 1k
XCWA active 0 cparasitic c=100f

* ENVELOPE FROM 50 OHM
Venv envs 0 0.625
Rsrc envs env 50

* TRIM AT MID-CODE 100
Rt2 vdd trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* DEVICE UNDER TEST
.include circuits/linear_stage.spice
XLIN env out fb gp gn dp dn active ib_ota ib_out vdd 0 linear_stage
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense
XCMP sense sref trim2 trim1 trim0 cmp active ib_cmp vdd 0 comparator
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XDRVLOAD ib_drv ib_drv vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2
Ccmp cmp 0 50f

* LOAD RETURNED TO 1.25 V, PLUS A TRIANGLE FROM -10 TO +10 MA
Rl out ret 22
Vret ret 0 1.25
Cl out 0 20p
Vramp out ramp 0
Iramp ramp 0 pwl(0 0 1u 0 2u -10m 4u -10m 14u 10m 24u -10m)

* A tighter truncation limit, first-order integration and a 5 ns step ceiling, because runs
* stopped with "timestep too small" at slow comparator decisions. A Newton iterate far from
* the solution can leave a NaN from the kit's PSP model (doc/failures/bench-timestep-collapse.md).
.option trtol=3 maxord=1

.control
tran 2n 24u 0 5n uic
let half = v(vdd)[length(v(vdd))-1]/2
meas tran iup find i(Vramp) when v(cmp)=$&half rise=1
meas tran idown find i(Vramp) when v(cmp)=$&half fall=1
let band_ma = (iup - idown)*1000
let band_ok = abs(band_ma/11.2 - 1) le 0.25
let band_up_ma = iup*1000
let band_down_ma = idown*1000
print band_ma band_ok band_up_ma band_down_ma
rusage time
.endc
.end
