zout_core: impedance at IOUT at 1 and 5 MHz, drawn core
* ----------------------------------------------------------------------------
* zout_core.sp   Output impedance at IOUT, extracted core
* ----------------------------------------------------------------------------
*
* The core's own configuration lists only excite_core, so the bias block, the
* ladder and the hold come in here as schematics.
.include circuit/excite_bias.sp
.include circuit/excite_ladder.sp
.include circuit/excite_hold.sp
.include circuit/excite_pgood.sp
.include circuit/excite_steer.sp
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n

vsig   vin_s 0 dc {vdd/2}
rsig   vin_s vin 1k
vprobe iout ret dc 0 ac 1

.control
save i(vprobe)
ac dec 50 100k 10meg
let zmag = 1/mag(i(vprobe))
meas ac z1 find zmag at=1meg
meas ac z5 find zmag at=5meg
let zout_1meg_kohm = z1/1k
let zout_5meg_kohm = z5/1k
echo "zout_1meg_kohm = $&zout_1meg_kohm"
echo "zout_5meg_kohm = $&zout_5meg_kohm"
.endc
.end
