loop: X-node loop gain by double injection at SENSE
* ----------------------------------------------------------------------------
* loop.sp   Phase margin of the X-node loop
* ----------------------------------------------------------------------------
.include benches/loop_top.sp
.include benches/harness.sp
.param ramp0=1 tramp=10u ttrim=10n vin_dc=0

vss    avss 0 0
* VIN held at VREF or at either peak of the sine
vsig   vin_s 0 dc {vdd/2+vin_dc}
rsig   vin_s vin 1k
rload  iout ret 5k
cload  iout ret 100p

* loop opened at the OTA's INN
vtian  tian_x sense dc 0 ac 0
itian  0 tian_x dc 0 ac 0

.control
source benches/tian.ctl
.endc
.end
