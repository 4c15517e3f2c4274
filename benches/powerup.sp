powerup: output current while the supply, references and trim pins ramp
* ----------------------------------------------------------------------------
* powerup.sp   Output current through a supply ramp of tramp
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=0 tramp=10u ttrim=10n trim_follow=1
.csparam tramp={tramp}

vsig   vin_s 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 1k

.option method=gear reltol=1e-4
.control
save i(vlo) v(avdd) v(xdut.pg)

* run length and step
* The window runs 300 us past the ramp, which covers the release delay and
* the settling after it. The step follows the ramp up to 1 us, a fifth of
* power-good's edge of a few us, so that the edges of PG and PGB and the
* change-over at Z are resolved on every ramp. At a step of tramp/250 the
* 10 ms run at slow_cold stopped near 0.54 V of supply, and at tramp/1000
* (10 us) it stopped once at power-good's edge (timestep too small).
let tstop = tramp + 300u
let tmax = tramp/1000
if tmax < 0.2u
  let tmax = 0.2u
end
if tmax > 1u
  let tmax = 1u
end
set power_before = "$curplot"
tran $&tmax $&tstop 0 $&tmax
strcmp power_new "$curplot" "$power_before"
let power_ok = 0
if $power_new ne 0
  let power_end = time[length(time) - 1]
  if power_end > 0.999*tstop
    let power_ok = 1
  end
end
if power_ok = 0
  echo "ERROR powerup: the transient failed or stopped short"
  quit 1
end

* largest output current
let iout_abs = abs(i(vlo))
let iout_peak = -1
meas tran iout_peak max iout_abs from=0 to=$&tstop

* supply where power-good rose, and a second rise if it chatters
* Below about 1 V no device conducts and PG's level means nothing, so the
* search starts once AVDD passes 1 V.
meas tran vdd_on when v(avdd)=1 rise=1
let pg_level = v(xdut.pg) - 0.5*v(avdd)
let pg_rise = -1
meas tran pg_rise when pg_level=0 rise=1 td=$&vdd_on
if pg_rise < 0
  echo "ERROR powerup: power-good never rose"
  quit 1
end
meas tran pg_vdd find v(avdd) at=$&pg_rise

* rising edges of PG above 1 V of supply, counted on the samples
let pg_count = length(pg_level)
let pg_high = (pg_level gt 0)*(time gt vdd_on)
let pg_step = pg_high[1,pg_count-1] - pg_high[0,pg_count-2]
let pg_rises = floor(mean(pg_step gt 0.5)*(pg_count-1) + 0.5)
let powerup_iout_ua = iout_peak*1e6
let pg_rise_us = pg_rise*1e6
echo "powerup_iout_ua = $&powerup_iout_ua"
echo "pg_vdd_v = $&pg_vdd"
echo "pg_rise_us = $&pg_rise_us"
echo "pg_rises = $&pg_rises"
.endc
.end
