dc: output current and idle current after a supply ramp
* ----------------------------------------------------------------------------
* dc.sp   Power-up glitch, DC output and idle current
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=0 tramp=10u ttrim=10u

vsig   vin_s 0 dc {vdd/2} pwl(0 {vdd*ramp0/2} {tramp} {vdd/2})
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 1k

.option method=gear reltol=1e-4
.control
save i(vlo) i(vdd) v(vref) v(xdut.xhold.port)
set dc_before = "$curplot"
tran 20n 60u 0 50n
strcmp dc_new "$curplot" "$dc_before"

* idle current
meas tran iddavg avg i(vdd) from=40u to=60u
let idle_ua = -iddavg*1e6

* largest IOUT during power-up
* The window covers the 10 us supply ramp, the trim pins' rise at 10 us and
* the settling after both.
let iout_abs = abs(i(vlo))
meas tran glitch_a max iout_abs from=0 to=30u
let glitch_ua = glitch_a*1e6

* A transient that stops short leaves the averages on a cut window, so the
* figures are printed only once each run is known to have reached its end.
let dc_ok = 0
if $dc_new ne 0
  let dc_end = time[length(time) - 1]
  if dc_end > 59.9u
    let dc_ok = 1
  end
end
set dc_flag = "$&dc_ok"
set idle_text = "$&idle_ua"
set glitch_text = "$&glitch_ua"

* settled output current, second run from the operating point
* The hold settles in about L/(R + 1 kOhm), about 1 ms, so the first run still
* reads its start. The second starts with the supply up, where the operating
* point is the settled state with the hold in its slow mode, and averages the
* current over the last 50 us of a short run.
alterparam ramp0=1
reset
set settle_before = "$curplot"
tran 1u 100u 0 1u
strcmp settle_new "$curplot" "$settle_before"
meas tran ioutavg avg i(vlo) from=50u to=100u
let iout_ua = abs(ioutavg)*1e6

* the hold's own offset, port against VREF, which drives its offset term
let hold_offset = v(xdut.xhold.port) - v(vref)
meas tran hold_vos avg hold_offset from=50u to=100u
let hold_vos_mv = hold_vos*1e3
let settle_ok = 0
if $settle_new ne 0
  let settle_end = time[length(time) - 1]
  if settle_end > 99.9u
    let settle_ok = 1
  end
end

if $dc_flag = 1
  if settle_ok = 1
    echo "dc: signed output current $&ioutavg A"
    echo "iout_ua = $&iout_ua"
    echo "idle_ua = $idle_text"
    echo "glitch_ua = $glitch_text"
    echo "hold_vos_mv = $&hold_vos_mv"
  else
    echo "ERROR dc: the settling run failed or stopped short of 100 us"
    quit 1
  end
else
  echo "ERROR dc: the transient failed or stopped short of 60 us"
  quit 1
end
.endc
.end
