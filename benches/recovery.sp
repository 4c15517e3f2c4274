recovery: IOUT pulled to a rail for 20 ms, then released into electrodes
* ----------------------------------------------------------------------------
* recovery.sp   Hold recovery after IOUT is pulled to a rail
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n rail=1 celec=10n
.param tpull=10u trelease={tpull+20m} tstop={trelease+10m}
.csparam trelease={trelease} tstop={tstop}

vsig   vin_s 0 dc {vdd/2}
rsig   vin_s vin 1k

* pull through 100 kOhm to AVDD (rail=1) or AVSS (rail=0), 1 us edges
vrail  rail_s 0 dc {rail*vdd}
rpull  rail_s pull 100k
vctl   ctl 0 dc 0 pwl(0 0 {tpull} 0 {tpull+1u} 1 {trelease} 1 {trelease+1u} 0)
spull  iout pull ctl 0 pullswitch
.model pullswitch sw vt=0.5 vh=0 ron=10 roff=10g

* electrodes with no DC path, 1 kOhm of tissue between them
vlo    iout e1 0
ce1    e1 t1 {celec}
rtis   t1 t2 1k
ce2    t2 ret {celec}

* electrodes start discharged
.ic v(t1)={vdd/2} v(t2)={vdd/2}

.option method=gear reltol=1e-4
.control
save v(iout) v(vref)
set rec_before = "$curplot"
tran 1u $&tstop 0 20u
strcmp rec_new "$curplot" "$rec_before"

let rec_ok = 0
if $rec_new ne 0
  let rec_end = time[length(time) - 1]
  if rec_end > tstop - 1u
    let rec_ok = 1
  end
end
if rec_ok = 0
  echo "ERROR recovery: the transient failed or stopped short"
  quit 1
end

* A failed meas keeps its old value, so each starts out of range.
let vdev = v(iout) - v(vref)
let vdev_abs = abs(vdev)
let vpull = -1
let vmax = -1
let vmin = 1
let vlast = -1
let tout = -1
meas tran vpull find vdev at=$&trelease
meas tran vmax max vdev from=$&trelease to=$&tstop
meas tran vmin min vdev from=$&trelease to=$&tstop
let late_from = tstop - 0.5m
meas tran vlast max vdev_abs from=$&late_from to=$&tstop
if vmax < -0.9 or vmin > 0.9 or vlast < 0
  echo "ERROR recovery: a measure failed"
  quit 1
end

* time of the last exit from +-0.45 V after the release
* A run still outside the window at its end gets 1000 ms, a failing value.
let limit = 0.45
meas tran tout when vdev_abs=0.45 cross=last from=$&trelease to=$&tstop
if vlast > limit
  let recovery_ms = 1000
else
  if tout < trelease
    let recovery_ms = 0
  else
    let recovery_ms = (tout - trelease)*1e3
  end
end

echo "recovery_pull_v = $&vpull"
echo "recovery_vmax_v = $&vmax"
echo "recovery_vmin_v = $&vmin"
echo "recovery_ms = $&recovery_ms"
.endc
.end
