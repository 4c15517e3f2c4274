hold: purely capacitive electrodes, IOUT settled and the sine after it
* ----------------------------------------------------------------------------
* hold.sp   Compliance with electrodes that block DC
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n ton=50u

* The operating point is the settled state, electrodes charged to the hold's
* level, so the sine can start after a short quiet run.
vsig   vin_s 0 dc {vdd/2} sin({vdd/2} 0.2 100k {ton})
rsig   vin_s vin 1k

* breakpoint at ton, so the long steps of the settled part stop there
vmark  mark 0 pwl(0 0 {ton} 0 {ton+10n} 1)
rmark  mark 0 1k

* electrodes with no DC path, tissue at its low-frequency value
vlo    iout e1 0
ce1    e1 t1 20n
rtis   t1 t2 1k
ce2    t2 ret 20n

* The tissue between the electrodes has no DC path, so it is set at VREF for
* the operating point, as a floating pair there sends it to the fallback.
.ic v(t1)={vdd/2} v(t2)={vdd/2}

.option method=gear reltol=1e-4
.control
save i(vlo) v(iout) v(vref)
set hold_before = "$curplot"
tran 20n 80u 0 100n
strcmp hold_new "$curplot" "$hold_before"
if $hold_new = 0
  echo "ERROR hold: the transient failed"
  quit 1
end
let hold_end = time[length(time) - 1]
if hold_end < 79.9u
  echo "ERROR hold: the transient stopped short of 80 us"
  quit 1
end
meas tran vhold find v(iout) at=49u
meas tran vrefhold find v(vref) at=49u

* A transient fallback for the operating point starts the electrodes
* discharged, and IOUT then still moves before the sine.
meas tran vstart find v(iout) at=5u
let hold_drift = abs(vhold - vstart)
if hold_drift > 2m
  echo "ERROR hold: IOUT moved by $&hold_drift V before the sine, so the operating point was not the settled state"
  quit 1
end
let amp_freq = 100k
let amp_from = 60u
let amp_to   = 80u
source benches/amplitude.ctl
let amp = amp_value
let hold_offset_v = abs(vhold - vrefhold)
let hold_error_pct = 100*abs(amp/20u - 1)
echo "hold: IOUT $&vhold V against VREF $&vrefhold V, then $&amp A"
echo "hold_offset_v = $&hold_offset_v"
echo "hold_error_pct = $&hold_error_pct"
.endc
.end
