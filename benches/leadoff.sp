leadoff: 30 ms of lead-off with the sine running, then the electrodes again
* ----------------------------------------------------------------------------
* leadoff.sp   Hold through a lead-off and the reconnection
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n
.param tback=30m tstop={tback+10m}
.csparam tback={tback} tstop={tstop}

* 200 mV peak at 100 kHz from the start
vsig   vin_s 0 dc {vdd/2} sin({vdd/2} 0.2 100k 0)
rsig   vin_s vin 1k

* lead capacitance while the lead is off
clead  iout ret 10p

* lead back at tback, 1 us edge
vctl   ctl 0 dc 0 pwl(0 0 {tback} 0 {tback+1u} 1)
slead  iout e1 ctl 0 leadswitch
.model leadswitch sw vt=0.5 vh=0 ron=10 roff=10g

* electrodes, discharged, 1 kOhm of tissue between them
vlo    e1 e2 0
ce1    e2 t1 10n
rtis   t1 t2 1k
ce2    t2 ret 10n
.ic v(e1)={vdd/2} v(e2)={vdd/2} v(t1)={vdd/2} v(t2)={vdd/2}

.option method=gear reltol=1e-4
.control
save v(iout) v(vref) v(xdut.xhold.vc)
set lead_before = "$curplot"
* The open IOUT swings into the rails on every cycle, so the step is held
* to 0.5 us, twenty points a period of the sine.
tran 10n $&tstop 0 0.5u
strcmp lead_new "$curplot" "$lead_before"

let lead_ok = 0
if $lead_new ne 0
  let lead_end = time[length(time) - 1]
  if lead_end > tstop - 1u
    let lead_ok = 1
  end
end
if lead_ok = 0
  echo "ERROR leadoff: the transient failed or stopped short"
  quit 1
end

* vc against REF through the lead-off
let vcdev = v(xdut.xhold.vc) - v(vref)
let vc0 = -9
let vc2 = -9
let vc5 = -9
let vc10 = -9
let vc20 = -9
let vc30 = -9
let vcmax = -9
let vcmin = 9
meas tran vc0 find vcdev at=1u
meas tran vc2 find vcdev at=2m
meas tran vc5 find vcdev at=5m
meas tran vc10 find vcdev at=10m
meas tran vc20 find vcdev at=20m
meas tran vc30 find vcdev at=$&tback
meas tran vcmax max vcdev from=0 to=$&tback
meas tran vcmin min vcdev from=0 to=$&tback

* IOUT after the reconnection
let vdev_abs = abs(v(iout) - v(vref))
let vback = -1
let vlast = -1
let tout = -1
meas tran vback max vdev_abs from=$&tback to=$&tstop
let late_from = tstop - 0.5m
meas tran vlast max vdev_abs from=$&late_from to=$&tstop
if vc0 < -8 or vc30 < -8 or vcmax < -8 or vcmin > 8 or vback < 0 or vlast < 0
  echo "ERROR leadoff: a measure failed"
  quit 1
end

* last exit from +-0.45 V after the reconnection, 1000 ms if never back
meas tran tout when vdev_abs=0.45 cross=last from=$&tback to=$&tstop
if vlast > 0.45
  let leadoff_back_ms = 1000
else
  if tout < tback
    let leadoff_back_ms = 0
  else
    let leadoff_back_ms = (tout - tback)*1e3
  end
end

let leadoff_walk_2ms_mv_per_ms = (vc2 - vc0)*1e3/2
echo "leadoff_vc_0ms_v = $&vc0"
echo "leadoff_vc_2ms_v = $&vc2"
echo "leadoff_vc_5ms_v = $&vc5"
echo "leadoff_vc_10ms_v = $&vc10"
echo "leadoff_vc_20ms_v = $&vc20"
echo "leadoff_vc_30ms_v = $&vc30"
echo "leadoff_vc_max_v = $&vcmax"
echo "leadoff_vc_min_v = $&vcmin"
echo "leadoff_walk_2ms_mv_per_ms = $&leadoff_walk_2ms_mv_per_ms"
echo "leadoff_back_vmax_v = $&vback"
echo "leadoff_back_ms = $&leadoff_back_ms"
.endc
.end
