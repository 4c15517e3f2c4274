overrange: IOUT with VIN swept rail to rail, and recovery after a rail
* ----------------------------------------------------------------------------
* overrange.sp   Output current bound with VIN past its range
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=0 rload=1000 ramp0=1 tramp=10u ttrim=10n
.param freq=100k tlow=30u thigh=90u tfault=30u recovery=1
.csparam vtop={vdd} code={code} rload={rload} freq={freq} tlow={tlow} thigh={thigh} tfault={tfault}
.csparam recovery={recovery}

* source stuck at either rail
* The sine and the two rails are mixed ahead of the 1 kOhm source, which the
* DC sweep leaves at the sine's level.
vsig   sig   0 dc {vdd/2} sin({vdd/2} 0.2 {freq})
vflow  flow  0 dc 0 pwl(0 0 {tlow}  0 {tlow+100n}  1 {tlow+tfault}  1 {tlow+tfault+100n}  0)
vfhigh fhigh 0 dc 0 pwl(0 0 {thigh} 0 {thigh+100n} 1 {thigh+tfault} 1 {thigh+tfault+100n} 0)
bmix   vin_s 0 v = v(sig)*(1 - v(flow) - v(fhigh)) + {vdd}*v(fhigh)
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret {rload}

.option method=gear reltol=1e-4
.control
save i(vlo)
let per   = 1/freq
let tstop = thigh + tfault + 8*per
let tmax  = per/200
let sweep_need = floor(vtop/10m + 0.5)

* ----------------------------------------------------------------------------
* DC sweep of VIN from AVSS to AVDD
* ----------------------------------------------------------------------------
set over_before = "$curplot"
dc vsig 0 $&vtop 10m
strcmp over_new "$curplot" "$over_before"
let sweep_ok = 0
if $over_new ne 0
  let sweep_points = length(i(vlo))
  if sweep_points > sweep_need
    let sweep_ok = 1
  end
end
if sweep_ok = 0
  echo "ERROR overrange: the DC sweep failed or stopped short"
  quit 1
end
let iout_low_ua  = -vecmin(i(vlo))*1e6
let iout_high_ua = vecmax(i(vlo))*1e6
let iout_max_ua  = vecmax(abs(i(vlo)))*1e6
echo "overrange: code $&code into $&rload Ohm, IOUT $&iout_low_ua uA down and $&iout_high_ua uA up"
echo "iout_max_ua = $&iout_max_ua"

* ----------------------------------------------------------------------------
* Sine taken to each rail and back
* ----------------------------------------------------------------------------
* Mismatch samples judge the sweep alone, so recovery=0 leaves this out.
if recovery > 0
  set tran_before = "$curplot"
  tran $&tmax $&tstop 0 $&tmax
  strcmp tran_new "$curplot" "$tran_before"
  let tran_ok = 0
  if $tran_new ne 0
    let tran_end = time[length(time) - 1]
    if tran_end > tstop - per/100
      let tran_ok = 1
    end
  end
  if tran_ok = 0
    echo "ERROR overrange: the transient failed or stopped short"
    quit 1
  end

  * sine fitted over the two periods ahead of the first fault
  let fit_w    = 2*pi*freq
  let fit_from = tlow - 2*per
  let fit_to   = tlow
  let fit_isn  = i(vlo)*sin(fit_w*time)
  let fit_ics  = i(vlo)*cos(fit_w*time)
  let fit_idc  = i(vlo)
  meas tran fit_sin integ fit_isn from=$&fit_from to=$&fit_to
  meas tran fit_cos integ fit_ics from=$&fit_from to=$&fit_to
  meas tran fit_dc  avg   fit_idc from=$&fit_from to=$&fit_to
  let fit_a   = 2*fit_sin/(fit_to - fit_from)
  let fit_b   = 2*fit_cos/(fit_to - fit_from)
  let fit_amp = sqrt(fit_a^2 + fit_b^2)
  let sine_amp_ua = fit_amp*1e6

  * recovery, the last time IOUT is off the fitted sine by 1% of its amplitude
  let fit_err  = abs(i(vlo) - fit_dc - fit_a*sin(fit_w*time) - fit_b*cos(fit_w*time))
  let fit_out  = fit_err gt 0.01*fit_amp
  let low_back  = tlow + tfault + 100n
  let high_back = thigh + tfault + 100n
  let low_late  = vecmax(fit_out*time*(time gt low_back)*(time lt thigh))
  let high_late = vecmax(fit_out*time*(time gt high_back))
  let recover_low_us  = (low_late - low_back)*1e6
  let recover_high_us = (high_late - high_back)*1e6
  let peak_fault_ua = vecmax(abs(i(vlo)))*1e6
  if low_late > thigh - per
    echo "ERROR overrange: the sine did not come back after the low rail"
    quit 1
  end
  if high_late > tstop - per
    echo "ERROR overrange: the sine did not come back after the high rail"
    quit 1
  end

  * settling on the bound, the last time IOUT is 2% off its level at the
  * fault's end, which shows any ringing of the clamp loop
  let low_end    = tlow + tfault
  let high_end   = thigh + tfault
  let low_on     = tlow + 100n
  let high_on    = thigh + 100n
  let low_from   = low_end - 2u
  let high_from  = high_end - 2u
  meas tran bound_low  avg i(vlo) from=$&low_from  to=$&low_end
  meas tran bound_high avg i(vlo) from=$&high_from to=$&high_end
  let low_off  = abs(i(vlo) - bound_low) gt 0.02*abs(bound_low)
  let high_off = abs(i(vlo) - bound_high) gt 0.02*abs(bound_high)
  let low_last  = vecmax(low_off*time*(time gt low_on)*(time lt low_end))
  let high_last = vecmax(high_off*time*(time gt high_on)*(time lt high_end))
  let settle_low_us  = (low_last - low_on)*1e6
  let settle_high_us = (high_last - high_on)*1e6

  echo "sine_amp_ua = $&sine_amp_ua"
  echo "recover_low_us = $&recover_low_us"
  echo "recover_high_us = $&recover_high_us"
  echo "peak_fault_ua = $&peak_fault_ua"
  echo "settle_low_us = $&settle_low_us"
  echo "settle_high_us = $&settle_high_us"
end
.endc
.end
