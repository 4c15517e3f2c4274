compliance: output impedance while IOUT moves about VREF
* ----------------------------------------------------------------------------
* compliance.sp   Incremental output impedance over IOUT's compliance
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=0 ramp0=1 tramp=10u ttrim=10n vin_dc=0.2

* VIN held at either peak, IOUT forced about the return
vsig   vin_s 0 dc {vdd/2+vin_dc}
rsig   vin_s vin 1k
vforce iout ret dc 0
.csparam trim_set4={vdd*bit4} trim_set3={vdd*bit3} trim_set2={vdd*bit2} trim_set1={vdd*bit1} trim_set0={vdd*bit0}

.control
op
source benches/trim_check.ctl

source benches/compliance.ctl
let compliance_zout_kohm = zmin_ohm / 1k
echo "compliance: IOUT current $iout_low A forced 0.5 V below its return, $iout_high A 0.5 V above"
echo "compliance_zout_kohm = $&compliance_zout_kohm"
.endc
.end
