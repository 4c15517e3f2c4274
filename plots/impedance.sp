impedance: impedance at IOUT from 1 kHz to 10 MHz
* ----------------------------------------------------------------------------
* impedance.sp   Output impedance at IOUT, loop closed
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n

vsig   vin_s 0 dc {vdd/2}
rsig   vin_s vin 1k
vprobe iout ret dc 0 ac 1

.control
save i(vprobe)

* An operating point first, as in the zout bench: where the AC analysis's own
* one fails at fast_hot, ngspice's transient fallback leaves the hold in its
* power-up fast mode, and the curve then reads 1.06 MOhm at 10 kHz.
op
ac dec 50 1k 10meg

* i(vprobe) flows out of IOUT, so the 1 V probe sees -1/i
let zout      = -1/i(vprobe)
let zout_kohm = mag(zout)/1k
let zout_deg  = cph(zout)*180/pi
set wr_singlescale
set wr_vecnames
wrdata impedance.dat zout_kohm zout_deg

meas ac zout_1meg_kohm find zout_kohm at=1meg
meas ac zout_10meg_kohm find zout_kohm at=10meg
echo "zout_1meg_kohm = $&zout_1meg_kohm"
echo "zout_10meg_kohm = $&zout_10meg_kohm"
.endc
.end
