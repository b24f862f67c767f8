startup bench

* SUPPLY
.param supply_low=1 ramp_start=1u ramp_time=10u
vsupply supply 0 pwl(0 {supply_low*vdd} {ramp_start} {supply_low*vdd} {ramp_start+ramp_time} {vdd})
vsense_bias supply vdd_bias 0

* ENABLE
* The driver runs from the same supply, so active follows a ramping vdd when it is already high.
.param enable_low=0 enable_time=1u disable_time=1
venable_control enable_control 0 pwl(0 {enable_low} {enable_time} {enable_low} {enable_time+5n} 1 {disable_time} 1 {disable_time+5n} 0)
benable enable_drive 0 v=v(supply)*v(enable_control)
renable enable_drive active 1k

* DEVICE UNDER TEST
X1 active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd_bias 0 bias
XCR ready 0 cparasitic c=20f

* LOADS
* Each load is a block's input mirror, 20 uA at gm/ID about 10.
vsense_ota pin_ota ib_ota 0
vsense_out pin_out ib_out 0
vsense_rep pin_rep ib_rep 0
vsense_cmp pin_cmp ib_cmp 0
vsense_drv pin_drv ib_drv 0
XLOTA pin_ota pin_ota supply supply sg13_hv_pmos w=40u l=1u ng=4
XLOUT pin_out pin_out supply supply sg13_hv_pmos w=40u l=1u ng=4
XLREP pin_rep pin_rep supply supply sg13_hv_pmos w=40u l=1u ng=4
XLCMP pin_cmp pin_cmp supply supply sg13_hv_pmos w=40u l=1u ng=4
XLDRV pin_drv pin_drv supply supply sg13_hv_pmos w=40u l=1u ng=4
XCOTA ib_ota 0 cparasitic c=50f
XCOUT ib_out 0 cparasitic c=50f
XCREP ib_rep 0 cparasitic c=50f
XCCMP ib_cmp 0 cparasitic c=50f
XCDRV ib_drv 0 cparasitic c=50f

* OUTPUT SWING
* A second copy with its ota pin on a swept source, always enabled.
vsupply_swing supply_swing 0 {vdd}
renable_swing supply_swing active_swing 1k
vpin pin_swing 0 {vdd-0.5}
X2 active_swing ready_swing pin_swing pin_out2 pin_rep2 pin_cmp2 pin_drv2 supply_swing 0 bias
XLOUT2 pin_out2 pin_out2 supply_swing supply_swing sg13_hv_pmos w=40u l=1u ng=4
XLREP2 pin_rep2 pin_rep2 supply_swing supply_swing sg13_hv_pmos w=40u l=1u ng=4
XLCMP2 pin_cmp2 pin_cmp2 supply_swing supply_swing sg13_hv_pmos w=40u l=1u ng=4
XLDRV2 pin_drv2 pin_drv2 supply_swing supply_swing sg13_hv_pmos w=40u l=1u ng=4

* ZERO-CURRENT GUESS
* Every operating point starts from the core at zero current. The PMOS gates are guessed at
* the supply that the case starts from. .ic is not used because ngspice dropped the held nodes
* and fell back to a transient operating point.
.nodeset v(x1.pgate)={supply_low*vdd} v(x1.psum)={supply_low*vdd} v(x1.ngate)=0 v(x1.degen)=0
+ v(x1.follow)=0 v(x1.ctat)=0 v(x1.mirror)=0 v(x1.casbias)=0

.control
save i(vpin) i(vsense_ota) i(vsense_out) i(vsense_rep) i(vsense_cmp) i(vsense_drv) i(vsense_bias) v(ready) v(supply) v(active)
set reference_current = 0

* CASE LOOP
* Cases: 1 enable step, 2 a 10 us supply ramp, 3 a 1 ms supply ramp, 4 enabled and powered
* from the operating point of the zero guess. Every case is judged against the final current
* of case 1, so a start-up that fails there leaves the whole row without a figure.
* start is the later of active rising and the supply at 95 %.
foreach case 1 2 3 4
  if $case = 1
    alterparam supply_low=1
    alterparam enable_low=0
    alterparam enable_time=1u
    reset
    set start = 1e-6
    tran 2n 16u 0 10n
  end
  if $case = 2
    alterparam supply_low=0
    alterparam enable_low=1
    alterparam ramp_start=1u
    alterparam ramp_time=10u
    reset
    set start = 10.5e-6
    tran 2n 25u 0 10n
  end
  if $case = 3
    alterparam supply_low=0
    alterparam enable_low=1
    alterparam ramp_start=1u
    alterparam ramp_time=1m
    reset
    set start = 951e-6
    tran 10n 1.016m 0 50n
  end
  if $case = 4
    alterparam supply_low=1
    alterparam enable_low=1
    reset
    set start = 0
    tran 2n 15u 0 10n
  end

  * SETTLING
  * The final current is the mean of the last 2 us. It must exceed 10 uA, agree with the
  * enable case within 5 % and have held its band for the last 5 us, or no figure is printed.
  let load = i(vsense_ota)
  let finish = time[length(time)-1]
  let window = time ge (finish - 2e-6)
  let final = mean(load*window)/mean(window)
  let outside = abs(load - final) gt (0.05*final)
  let last_out = vecmax(time*outside)
  let settle = last_out - $start
  if settle lt 0
    let settle = 0
  end
  let valid = 1
  if final lt 10e-6
    let valid = 0
    echo "$case: final current $&final A, start-up failed"
  end
  if last_out gt (finish - 5e-6)
    let valid = 0
    echo "$case: current still outside 5 % at $&last_out s"
  end
  if $case = 1
    set reference_current = "$&final"
  end
  let reference = $reference_current
  if abs(final - reference) gt (0.05*reference)
    let valid = 0
    echo "$case: final $&final A against $&reference A from the enable case"
  end
  if valid gt 0
    let time_us = settle*1e6
    echo "time_us = $&time_us"
  end

  * READY
  let supply_end = v(supply)[length(time)-1]
  let ready_end = v(ready)[length(time)-1]
  let low = v(ready) lt (0.5*supply_end)
  let ready_at = vecmax(time*low)
  if ready_end gt (0.9*supply_end)
    let ready_us = (ready_at - $start)*1e6
    if ready_us lt 0
      let ready_us = 0
    end
    echo "ready_us = $&ready_us"
  else
    echo "$case: ready low at the end"
  end

  * ENABLE CASE FIGURES
  if $case = 1
    let ib_ota_ua = final*1e6
    let ib_out_ua = mean(i(vsense_out)*window)/mean(window)*1e6
    let ib_rep_ua = mean(i(vsense_rep)*window)/mean(window)*1e6
    let ib_cmp_ua = mean(i(vsense_cmp)*window)/mean(window)*1e6
    let ib_drv_ua = mean(i(vsense_drv)*window)/mean(window)*1e6
    let idd_bias_ua = mean(i(vsense_bias)*window)/mean(window)*1e6
    echo "ib_ota_ua = $&ib_ota_ua"
    echo "ib_out_ua = $&ib_out_ua"
    echo "ib_rep_ua = $&ib_rep_ua"
    echo "ib_cmp_ua = $&ib_cmp_ua"
    echo "ib_drv_ua = $&ib_drv_ua"
    echo "idd_bias_ua = $&idd_bias_ua"
    set upper = "$&supply_end"
  end
end

* POWER-DOWN
* active falls at 1 us. The largest pin current and ready are read 4 us later.
alterparam supply_low=1
alterparam enable_low=1
alterparam enable_time=0.1u
alterparam disable_time=1u
reset
tran 2n 5u 0 10n
let finish = time[length(time)-1]
let window = time ge (finish - 0.5e-6)
let ib_off_na = 0
foreach pin ota out rep cmp drv
  let pin_off = vecmax(abs(i(vsense_$pin))*window)*1e9
  if pin_off gt ib_off_na
    let ib_off_na = pin_off
  end
end
let idd_off_na = vecmax(abs(i(vsense_bias))*window)*1e9
let ready_off_v = vecmax(v(ready)*window)
echo "ib_off_na = $&ib_off_na"
echo "idd_off_na = $&idd_off_na"
echo "ready_off_v = $&ready_off_v"

* OUTPUT SWING
* The ota pin of the second copy is swept from 1.5 V to 0.5 V below the supply.
let upper = $upper - 0.5
dc vpin 1.5 $&upper 0.02
let pin_current = i(vpin)
let ib_swing_pct = (vecmax(pin_current) - vecmin(pin_current))/abs(mean(pin_current))*100
echo "ib_swing_pct = $&ib_swing_pct"
rusage time
.endc
.end
