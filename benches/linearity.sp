linearity: amplitude at 250 mV against 200 mV, code 0
* ----------------------------------------------------------------------------
* linearity.sp   Sine past its peak stays clear of the bound
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=0 ramp0=1 tramp=10u ttrim=10n freq=10k vamp=0.2
.csparam freq={freq}

vsig   vin_s 0 dc {vdd/2} sin({vdd/2} {vamp} {freq})
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 1k

.option method=gear reltol=1e-4
.control
save i(vlo)
let per   = 1/freq
let tstop = 4*per + 4u
let tmax  = per/200
let amp_freq = freq
let amp_from = tstop - 2*per
let amp_to   = tstop

* 200 mV, the input's full range
set lin_before = "$curplot"
tran $&tmax $&tstop 0 $&tmax
strcmp lin_new "$curplot" "$lin_before"
let lin_ok = 0
if $lin_new ne 0
  if time[length(time) - 1] > tstop - per/100
    let lin_ok = 1
  end
end
if lin_ok = 0
  echo "ERROR linearity: the 200 mV transient failed or stopped short"
  quit 1
end
source benches/amplitude.ctl
set amp_200 = "$&amp_value"

* 250 mV, a quarter past it
alterparam vamp=0.25
reset
set lin_before = "$curplot"
tran $&tmax $&tstop 0 $&tmax
strcmp lin_new "$curplot" "$lin_before"
let lin_ok = 0
if $lin_new ne 0
  if time[length(time) - 1] > tstop - per/100
    let lin_ok = 1
  end
end
if lin_ok = 0
  echo "ERROR linearity: the 250 mV transient failed or stopped short"
  quit 1
end
source benches/amplitude.ctl
let amp_250 = amp_value

* the first run's plot is out of reach here, so its amplitude comes as text
let amp_200 = $amp_200
let amp_200_ua = amp_200*1e6
let amp_250_ua = amp_250*1e6
let linear_dev_pct = 100*abs(amp_250/(1.25*amp_200) - 1)
echo "linearity: $&amp_200_ua uA at 200 mV, $&amp_250_ua uA at 250 mV"
echo "linear_dev_pct = $&linear_dev_pct"
.endc
.end
