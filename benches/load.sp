load: amplitude into 20 kOhm against 1 kOhm at the middle code
* ----------------------------------------------------------------------------
* load.sp   Amplitude change from 1 kOhm to 20 kOhm
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n
.param tsettle={20/freq} steps=50 periods=4
.csparam freq={freq} tsettle={tsettle} steps={steps} periods={periods}

vsig   vin_s 0 dc {vdd/2} sin({vdd/2} 0.2 {freq})
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 1k

.option method=gear reltol=1e-4
.control
save i(vlo)
let per    = 1/freq
let window = periods*per
let tmax   = per/steps
set load_fail = 0

* The step is held to per/50, where the change between the loads is within
* 0.0001 % of a run at per/200 with a quarter of the steps. At per/20 the
* amplitude itself wanders by 0.05 % from window to window.
if tsettle < 2*window + per
  echo "ERROR load: a run of $&tsettle s cannot hold two windows of $&periods periods"
  quit 1
end

* same run into each load
foreach load 1k 20k
  alter rload = $load
  set load_before = "$curplot"
  tran $&tmax $&tsettle 0 $&tmax
  strcmp load_new "$curplot" "$load_before"
  set load_plot_$load = "$curplot"
  if $load_new = 0
    set load_fail = 1
  else
    let load_end = time[length(time) - 1]
    if load_end < tsettle - per/1000
      set load_fail = 1
    end
  end

  * amplitude at half time and at the end
  let amp_freq = freq
  let amp_sin  = 0
  let amp_cos  = 0
  let amp_from = tsettle/2 - window
  let amp_to   = tsettle/2
  source benches/amplitude.ctl
  let amp_early = amp_value
  let amp_sin  = 0
  let amp_cos  = 0
  let amp_from = tsettle - window
  let amp_to   = tsettle
  source benches/amplitude.ctl
  let amp_late = amp_value
  if amp_early = 0 or amp_late = 0
    set load_fail = 1
  end
  let drift_pct = 100*abs(amp_late/amp_early - 1)
  echo "load: $load, amplitude $&amp_early A at half time, $&amp_late A at the end"
end

if $load_fail = 1
  echo "ERROR load: a transient failed or stopped short, or a measure failed"
  quit 1
end

* change between the loads, and how far each had still to settle
let load_change_pct = 100*({$load_plot_20k}.amp_late/{$load_plot_1k}.amp_late - 1)
let load_drift_pct = max({$load_plot_1k}.drift_pct, {$load_plot_20k}.drift_pct)
echo "load_change_pct = $&load_change_pct"
echo "load_drift_pct = $&load_drift_pct"

* For one settling exponential, what is left at the end is less than the drift
* from half time once the run is longer than 1.4 time constants. A drift
* above 0.05 % would leave the change unsure by more than a sixth of its 0.3 %
* limit, so the run fails and tsettle must be raised.
if load_drift_pct > 0.05
  echo "ERROR load: the amplitude has not settled by $&tsettle s"
  quit 1
end
.endc
.end
