linear stage at DC: output offset and class-AB idle current

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven active 0 {vdd}
XBIAS active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd 0 bias
XLOAD2 ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XLOAD3 ib_drv ib_drv vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* INPUT FROM 50 OHM
Venv envs 0 0.625
Rsrc envs env 50

* RANGE
* wide low selects the 5 MHz range, high the 10 MHz range: a CMOS level from a source
* through 1 kohm, as a pin driven by logic.
.param wide=0
Vwide wides 0 {wide*vdd}
Rwide wides wide 1k

* LINEAR STAGE
* The output stage has a supply of its own, so that its idle current can be read at its
* pin in the extracted netlist too. ib_out passes a 0 V source for its reference current.
XOTA env fb gp gn active ib_ota vdd 0 ota
XOUT gp gn out fb dp dn active wide ib_out_pin vdd_out 0 output_stage
Vsup_out vdd vdd_out 0
Vref_out ib_out_pin ib_out 0
XREP dp dn out sense sref active ib_rep vdd 0 replica_sense

* LOAD RETURNED TO 1.25 V
Rl out ret 22
Vret ret 0 1.25
Cl out 0 20p

.control

* IDLE POINT
* At 0.625 V in, out sits at 1.25 V and the load carries no current. The output stage's
* supply carries the PMOS idle current, its 1:200 replica, and four branches at the
* reference current (the reference diode, the two stack feeds and the PMOS stack).
op
let offset_mv = (v(out) - 2*v(env))*1000
let ota_offset_mv = (v(fb) - v(env))*2000
let divider_error_mv = (v(out) - 2*v(fb))*1000
let load_ma = i(Vret)*1000
let reference_ua = i(Vref_out)*1e6
let idle_ma = (i(Vsup_out) - 4*i(Vref_out))/1.005*1000
print offset_mv ota_offset_mv divider_error_mv load_ma reference_ua idle_ma

* ENDS OF THE ENVELOPE RANGE
* 0.125 and 1.125 V in, so the stage sinks and sources 45 mA.
dc Venv 0.125 1.125 0.5
let error_mv = (v(out) - 2*v(env))*1000
if length(error_mv) = 3
  let offset_low_mv = error_mv[0]
  let offset_high_mv = error_mv[2]
  print offset_low_mv offset_high_mv
else
  echo "error: the sweep did not stop at 0.125, 0.625 and 1.125 V"
end
rusage time
.endc
.end
