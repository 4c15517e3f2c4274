transfer: output current into 1 kOhm from 10 kHz to 50 MHz
* ----------------------------------------------------------------------------
* transfer.sp   Small-signal output current into 1 kOhm
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n

vsig   vin_s 0 dc {vdd/2} ac 1
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 1k

.control
* The curve is drawn to 5 MHz. The sweep runs on so that the -3 dB point
* falls inside it.
save i(vlo)
ac dec 50 10k 50meg

* current for the 200 mV peak input
let amplitude_ua = mag(i(vlo))*0.2*1e6
let phase_deg    = cph(i(vlo))*180/pi
set wr_singlescale
set wr_vecnames
wrdata transfer.dat amplitude_ua phase_deg

meas ac amplitude_10k_ua find amplitude_ua at=10k
meas ac phase_1meg_deg find phase_deg at=1meg
echo "amplitude_10k_ua = $&amplitude_10k_ua"
echo "phase_1meg_deg = $&phase_1meg_deg"
.endc
.end
