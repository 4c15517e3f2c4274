hold_z: the hold's own impedance and capacitance at IOUT
* ----------------------------------------------------------------------------
* hold_z.sp   The hold alone at IOUT, bias block beside it
* ----------------------------------------------------------------------------
xbias  avdd 0 ibias vbp vcp vcn vbn excite_bias
xhold  avdd 0 out vref vbp vcn 0 excite_hold

* supply, reference and bias
vdd    avdd   0 dc {vdd}
vref   vref_s 0 dc {vdd/2}
rref   vref_s vref 10
ibias  0 ibias dc 10u
rbias  ibias 0 10meg

* probe at the reference level
vprobe out vref dc 0 ac 1

.control
save i(vprobe)
ac dec 50 1k 10meg
let zmag = 1/mag(i(vprobe))
let cadd = -imag(i(vprobe))/(2*pi*frequency)
let zreal = real(-1/i(vprobe))
meas ac zmin min zmag from=10k to=200k
meas ac z10k find zmag at=10k
meas ac z100k find zmag at=100k
meas ac cout find cadd at=1meg
meas ac rmin min zreal from=1k to=10meg
let hold_zmin_mohm = zmin/1meg
let hold_z10k_mohm = z10k/1meg
let hold_z100k_mohm = z100k/1meg
let hold_cap_ff = cout*1e15
let hold_rmin_kohm = rmin/1k

echo "hold_zmin_mohm = $&hold_zmin_mohm"
echo "hold_z10k_mohm = $&hold_z10k_mohm"
echo "hold_z100k_mohm = $&hold_z100k_mohm"
echo "hold_cap_ff = $&hold_cap_ff"
echo "hold_rmin_kohm = $&hold_rmin_kohm"
.endc
.end
