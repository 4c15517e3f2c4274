xrange: DC sweep of X's range, loop closed, code 0
* ----------------------------------------------------------------------------
* xrange.sp   X swing and tracking over the input range
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=0 ramp0=1 tramp=10u ttrim=10n
.csparam vmid={vdd/2}

vsig   vin_s 0 dc {vdd/2}
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 1k

.control
save v(vin) v(xdut.sense) v(xdut.x) v(vref) i(vlo) v(xdut.xcore.tail)

* VIN 250 mV either side of VREF, past the 200 mV peak
let vlow  = vmid - 0.25
let vhigh = vmid + 0.25
set xrange_before = "$curplot"
dc vsig $&vlow $&vhigh 5m
strcmp xrange_new "$curplot" "$xrange_before"

* figures from the sweep's own vectors
* A failed analysis leaves the constants plot current, and a short sweep
* stops early, so the figures are printed only after both are ruled out.
let xrange_ok = 0
if $xrange_new ne 0
  let track  = abs(v(xdut.sense) - v(vin))*1e3
  let xoff   = v(xdut.x) - v(vref)
  let tailsd = vmid*2 - v(xdut.xcore.tail)
  let track_max_mv  = vecmax(track)
  let x_low_v       = vecmin(xoff)
  let x_high_v      = vecmax(xoff)
  let tail_sd_min_v = vecmin(tailsd)
  let iout_max_ua   = vecmax(abs(i(vlo)))*1e6
  let x_reach_v     = x_high_v
  if -x_low_v < x_reach_v
    let x_reach_v = -x_low_v
  end
  if length(xoff) = 101
    let xrange_ok = 1
  end
end

if xrange_ok = 1
  echo "track_max_mv = $&track_max_mv"
  echo "x_low_v = $&x_low_v"
  echo "x_high_v = $&x_high_v"
  echo "x_reach_v = $&x_reach_v"
  echo "tail_sd_min_v = $&tail_sd_min_v"
  echo "iout_max_ua = $&iout_max_ua"
else
  echo "ERROR xrange: the DC sweep failed or stopped short"
  quit 1
end
.endc
.end
