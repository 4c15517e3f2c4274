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
save i(vlo) i(vdd)
set dc_before = "$curplot"
tran 20n 60u 0 50n
strcmp dc_new "$curplot" "$dc_before"

* settled output and idle current
meas tran ioutavg avg i(vlo) from=40u to=60u
meas tran iddavg avg i(vdd) from=40u to=60u
let iout_ua = abs(ioutavg)*1e6
let idle_ua = -iddavg*1e6

* largest IOUT during power-up
* The window covers the 10 us supply ramp, the trim pins' rise at 10 us and
* the settling after both.
let iout_abs = abs(i(vlo))
meas tran glitch_a max iout_abs from=0 to=30u
let glitch_ua = glitch_a*1e6

* A transient that stops short leaves the averages on a cut window, so the
* figures are printed only once the run is known to have reached 60 us.
let dc_ok = 0
if $dc_new ne 0
  let dc_end = time[length(time) - 1]
  if dc_end > 59.9u
    let dc_ok = 1
  end
end

if dc_ok = 1
  echo "dc: signed output current $&ioutavg A"
  echo "iout_ua = $&iout_ua"
  echo "idle_ua = $&idle_ua"
  echo "glitch_ua = $&glitch_ua"
else
  echo "ERROR dc: the transient failed or stopped short of 60 us"
  quit 1
end
.endc
.end
