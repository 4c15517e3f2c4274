hold_open: IOUT open with the hold, VIN at VREF, then a sine burst
* ----------------------------------------------------------------------------
* hold_open.sp   Stability of the hold with IOUT open
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n ton=0.5m

* ten cycles of 100 kHz, then VIN back at VREF
* The second sine starts ten whole periods later in opposite phase, so the
* two cancel from then on.
vsig   vin_s  vin_b dc {vdd/2}
vburst vin_b  vin_c sin(0 0.2 100k {ton})
vstop  vin_c  0     sin(0 -0.2 100k {ton+100u})
rsig   vin_s  vin 1k

* step limit through the burst
* Breakpoints every 0.5 us from the burst's start to 20 us after its end hold
* the step to 0.2 us while the open IOUT is driven into the rails. At a 2 us
* limit, and at fast_hot at 0.5 us, the run stopped there (timestep too
* small).
vgrid  grid 0 pulse(0 1 {ton} 0.5u 0.5u 0.5u 2u 60)
rgrid  grid 0 1k

.option method=gear reltol=1e-4
.control
save v(iout) v(vref)
set open_before = "$curplot"

* The 0.3 us limit keeps 20 steps a period at 150 kHz, the hold's resonance
* with IOUT's capacitance in the fast mode (about 25 kHz in the slow mode),
* because method=gear damps an oscillation that it samples coarsely.
tran 10n 2.5m 0 0.3u
strcmp open_new "$curplot" "$open_before"

* VIN at VREF before the burst, and the late window after it
let vdev = v(iout) - v(vref)
meas tran early_max max vdev from=0.2m to=0.5m
meas tran early_min min vdev from=0.2m to=0.5m
meas tran burst_max max vdev from=0.5m to=0.6m
meas tran late_max max vdev from=1.5m to=2.5m
meas tran late_min min vdev from=1.5m to=2.5m
meas tran late_end find vdev at=2.49m

let open_ok = 0
if $open_new ne 0
  let open_end = time[length(time) - 1]
  if open_end > 2.49m
    let open_ok = 1
  end
end

if open_ok = 1
  let open_early_pp_mv = (early_max - early_min)*1e3
  let open_late_pp_mv = (late_max - late_min)*1e3
  let open_offset_v = late_end
  echo "open_burst_v = $&burst_max"
  echo "open_early_pp_mv = $&open_early_pp_mv"
  echo "open_late_pp_mv = $&open_late_pp_mv"
  echo "open_offset_v = $&open_offset_v"
else
  echo "ERROR hold_open: the transient failed or stopped short of 2.5 ms"
  quit 1
end
.endc
.end
