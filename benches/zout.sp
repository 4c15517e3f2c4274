zout: impedance at IOUT from 10 kHz to 5 MHz
* ----------------------------------------------------------------------------
* zout.sp   Output impedance at IOUT, loop closed
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n

vsig   vin_s 0 dc {vdd/2}
rsig   vin_s vin 1k
vprobe iout ret dc 0 ac 1

.control
* The sweep takes its own operating point, as a chip-level deck would, so
* a point that Newton cannot find shows up here as a transient fallback.
save i(vprobe)
set zout_before = "$curplot"
ac dec 50 1k 10meg
strcmp zout_new "$curplot" "$zout_before"
let zmag = 1/mag(i(vprobe))

* A failed meas keeps its old value, so each starts at -1 and must come out
* positive.
let z10k = -1
let z100k = -1
let z1 = -1
let z5 = -1
meas ac z10k find zmag at=10k
meas ac z100k find zmag at=100k
meas ac z1 find zmag at=1meg
meas ac z5 find zmag at=5meg
let zout_ok = 0
if $zout_new ne 0
  if z10k > 0 and z100k > 0 and z1 > 0 and z5 > 0
    let zout_ok = 1
  end
end
if zout_ok = 0
  echo "ERROR zout: the AC sweep or one of its measures failed"
  quit 1
end

let zout_10k_kohm = z10k/1k
let zout_100k_kohm = z100k/1k
let zout_1meg_kohm = z1/1k
let zout_5meg_kohm = z5/1k
echo "zout_10k_kohm = $&zout_10k_kohm"
echo "zout_100k_kohm = $&zout_100k_kohm"
echo "zout_1meg_kohm = $&zout_1meg_kohm"
echo "zout_5meg_kohm = $&zout_5meg_kohm"
.endc
.end
