loop_gain: X-node loop gain by double injection at SENSE
* ----------------------------------------------------------------------------
* loop_gain.sp   Loop gain and phase of the X-node loop
* ----------------------------------------------------------------------------
.include benches/loop_top.sp
.include benches/harness.sp
.param code=31 ramp0=1 tramp=10u ttrim=10n vin_dc=0

vss    avss 0 0
vsig   vin_s 0 dc {vdd/2+vin_dc}
rsig   vin_s vin 1k
rload  iout ret 5k
cload  iout ret 100p

* loop opened at the OTA's INN
vtian  tian_x sense dc 0 ac 0
itian  0 tian_x dc 0 ac 0

.csparam trim_set4={vdd*bit4} trim_set3={vdd*bit3} trim_set2={vdd*bit2} trim_set1={vdd*bit1} trim_set0={vdd*bit0}

.control
* A failed operating point falls back to a transient one, which could leave
* the trim pins at their start, so the pins are checked before the loop runs.
op
let trim_err = abs(v(trim4) - trim_set4) + abs(v(trim3) - trim_set3) + abs(v(trim2) - trim_set2)
let trim_err = trim_err + abs(v(trim1) - trim_set1) + abs(v(trim0) - trim_set0)
if trim_err > 0.1
  echo "ERROR loop_gain: the trim pins do not hold the code at the operating point"
  quit 1
end
source benches/tian.ctl

* return ratio from the current-injection plot
let gain_db   = db(tian_mag)
let phase_deg = tian_phase
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat gain_db phase_deg
.endc
.end
