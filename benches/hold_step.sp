hold_step: 1 uA of DC error into electrodes that block DC, from power-up
* ----------------------------------------------------------------------------
* hold_step.sp   Hold against a DC error, electrodes of celec each
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=0 tramp=10u ttrim=10u celec=10n idc=1u

vsig   vin_s 0 dc {vdd/2} pwl(0 {vdd*ramp0/2} {tramp} {vdd/2})
rsig   vin_s vin 1k

* DC error of the driver, 1 GOhm source, up with the supply
ierr   0 iout dc {idc} pwl(0 {idc*ramp0} {tramp} {idc})
rerr   iout 0 1g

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
save v(iout) v(vref) i(vlo)
set step_before = "$curplot"
tran 1u 100m 0 20u
strcmp step_new "$curplot" "$step_before"

* largest excursion of IOUT from VREF
let vdev = v(iout) - v(vref)
let vdev_abs = abs(vdev)
meas tran vmax max vdev_abs from=0 to=100m
meas tran vend find vdev at=99.9m

* ringing, on the electrode current, which settles to zero
* The search starts at 0.1 ms, after the supply ramp and the trim pins' rise,
* whose own transient reverses the current by several uA. A reversal smaller
* than 1 nA (0.1% of the error) is not counted as ringing. The figure is the
* largest |current| from 20 ms after the largest reversal to the end of the
* run, over that reversal, and is 1 (failing) when the reversal comes too
* late to be judged.
let ielec = i(vlo)
meas tran irev min ielec from=0.1m to=100m
let ring_ratio = 0
if irev < -1n
  let ring_ratio = 1
  let rev_level = 0.999*irev
  meas tran trev when ielec=$&rev_level td=0.1m cross=1
  if trev < 80m
    let ielec_abs = abs(ielec)
    let late_from = trev + 20m
    meas tran ilate max ielec_abs from=$&late_from to=100m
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

if step_ok = 1
  let step_vmax_v = vmax
  let step_vend_v = vend
  echo "step_vmax_v = $&step_vmax_v"
  echo "step_vend_v = $&step_vend_v"
  echo "step_ring_ratio = $&ring_ratio"
else
  echo "ERROR hold_step: the transient failed or stopped short of 100 ms"
  quit 1
end
.endc
.end
