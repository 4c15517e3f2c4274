hold_step: 1 uA of DC error into electrodes that block DC, from power-up
* ----------------------------------------------------------------------------
* hold_step.sp   Hold against a DC error, electrodes of celec each
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=0 tramp=10u ttrim=10u trim_follow=1 celec=10n idc=1u
.csparam tramp={tramp}

vsig   vin_s 0 dc {vdd/2} pwl(0 {vdd*ramp0/2} {tramp} {vdd/2})
rsig   vin_s vin 1k

* DC error of the driver, 1 GOhm source, up with power-good
* The error stands for the driver's own, which cannot reach IOUT while the
* core is steered to VREF, so it follows PG. Held on through a slow ramp it
* charged 1 nF electrodes past 1 V before the hold had its supply.
berr   0 iout i = {idc}*min(max(v(xdut.pg)/max(v(avdd), 0.5), 0), 1)
rerr   iout 0 1g

* step limit while the supply ramps
* The pulses' corners are breakpoints, every tramp/250 up to 30 % of the
* ramp and every tramp/1000 from there to its end (100 ns at least), so the
* step stays small through the power-good trip. With the 20 us step alone,
* 10 ms ramps stopped at the trip (timestep too small), and so did one in
* twelve with breakpoints every tramp/500.
.param tlow = {0.3*tramp}
.param tick_low = {max(tramp/250, 100n)}
.param tick = {max(tramp/1000, 100n)}
vtickl tickl 0 pulse(0 1 0 {tick_low} {tick_low} {tick_low} {4*tick_low} {ceil(tlow/(4*tick_low))})
rtickl tickl 0 1k
vtick  tick 0 pulse(0 1 {tlow} {tick} {tick} {tick} {4*tick} {ceil((tramp-tlow)/(4*tick))})
rtick  tick 0 1k

* step limit while the fast mode fades
* Breakpoints every 50 us for 5 ms after the ramp hold the step to 20 us
* through the fast mode's ringing and its fade, which stopped a run at a
* 100 us limit. The 100 us limit of the rest then costs no peak.
vfade  fade 0 pulse(0 1 {tramp} 50u 50u 50u 200u 25)
rfade  fade 0 1k

* electrodes with no DC path, 1 kOhm of tissue between them
vlo    iout e1 0
ce1    e1 t1 {celec}
rtis   t1 t2 1k
ce2    t2 ret {celec}

* electrodes start discharged
* The pair between the electrodes has no DC path, and left floating it sent
* the operating point to the transient fallback.
.ic v(t1)={vdd*ramp0/2} v(t2)={vdd*ramp0/2}

.option method=gear reltol=1e-4
.control
save v(iout) v(vref) i(vlo) v(avdd) v(xdut.pg)
set step_before = "$curplot"

tran 1u 100m 0 100u
strcmp step_new "$curplot" "$step_before"

* largest excursion of IOUT from VREF
let vdev = v(iout) - v(vref)
let vdev_abs = abs(vdev)
meas tran vmax max vdev_abs from=0 to=100m
meas tran vend find vdev at=99.9m

* the same from 2 ms after power-good, once the hold's fast mode has taken
* back what the error put on the electrodes before the hold had its supply
meas tran vdd_on when v(avdd)=1 rise=1
let pg_level = v(xdut.pg) - 0.5*v(avdd)
let pg_rise = -1
meas tran pg_rise when pg_level=0 rise=1 td=$&vdd_on
let vmax_pg = -1
if pg_rise > 0
  let late_pg = pg_rise + 2m
  meas tran vmax_pg max vdev_abs from=$&late_pg to=100m

  * The window can open on a falling edge, whose first sample depends on
  * where a step lands, so the edge is also read at the window's start.
  meas tran vstart_pg find vdev_abs at=$&late_pg
  if vstart_pg > vmax_pg
    let vmax_pg = vstart_pg
  end
end

* ringing, on the electrode current, which settles to zero
* The search starts 0.1 ms after the supply ramp, whose own transient
* reverses the current by several uA. A reversal smaller than 1 nA (0.1% of
* the error) is not counted as ringing. The figure is the largest |current|
* from 20 ms after the largest reversal to the end of the run, over that
* reversal, and is 1 (failing) when the reversal comes too late to be judged.
let ielec = i(vlo)
let rev_from = tramp + 0.1m
meas tran irev min ielec from=$&rev_from to=100m
let ring_ratio = 0
if irev < -1n
  let ring_ratio = 1
  let rev_level = 0.999*irev
  meas tran trev when ielec=$&rev_level td=$&rev_from cross=1
  if trev < 80m
    let ielec_abs = abs(ielec)
    let late_from = trev + 20m
    meas tran ilate max ielec_abs from=$&late_from to=100m
    meas tran istart find ielec_abs at=$&late_from
    if istart > ilate
      let ilate = istart
    end
    let ring_ratio = ilate/abs(irev)
  end
end

let step_ok = 0
if $step_new ne 0
  let step_end = time[length(time) - 1]
  if step_end > 99.9m
    let step_ok = 1
  end
end

if vmax_pg < 0
  echo "ERROR hold_step: power-good never rose"
  quit 1
end

if step_ok = 1
  let step_vmax_v = vmax
  let step_pg_ms = pg_rise*1e3
  let step_vend_v = vend
  echo "step_vmax_v = $&step_vmax_v"
  echo "step_vend_v = $&step_vend_v"
  echo "step_vmax_late_v = $&vmax_pg"
  echo "step_pg_ms = $&step_pg_ms"
  echo "step_ring_ratio = $&ring_ratio"
else
  echo "ERROR hold_step: the transient failed or stopped short of 100 ms"
  quit 1
end
.endc
.end
