distortion: THD of the output current into 5 kOhm at one frequency
* ----------------------------------------------------------------------------
* distortion.sp   THD of the output current into 5 kOhm
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n freq=1e6
.csparam freq={freq}

vsig   vin_s 0 dc {vdd/2} sin({vdd/2} 0.2 {freq})
rsig   vin_s vin 1k
vlo    iout ld 0
rload  ld ret 5k

.option method=gear reltol=1e-4
.control
save i(vlo)
let period = 1/freq
let tstop  = 4*period + 4u
let tmax   = period/400
tran $&tmax $&tstop 0 $&tmax

* The table goes to a file because only figures may reach stdout. The first
* fourier of a run leaves its THD in percent in thd11.
fourier $&freq i(vlo) > fourier.txt
let thd_dbc = db(thd11/100)
echo "thd_dbc = $&thd_dbc"
.endc
.end
