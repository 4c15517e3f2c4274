Trim ladder characterisation
* ----------------------------------------------------------------------------
* ladder.sp   Trim ladder resistance, drift and tap tree
* ----------------------------------------------------------------------------

xladder avdd 0 top ref sense trim4 trim3 trim2 trim1 trim0 excite_ladder

vsupply avdd       0 {vdd}
vref    ref_source 0 {vdd/2}
rref    ref_source ref 10
itop    0 top   dc 20u
isense  0 sense dc 0

* trim pins
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

.control
* Vectors made before the first analysis live in the constants plot, so they
* survive the later operating points.
let supply = @vsupply[dc]
let itest  = 20u
let iprobe = 1u
let rsel   = vector(32)
let rtc    = vector(3)
let code   = 0
let bits   = 0
let bit4   = 0
let bit3   = 0
let bit2   = 0
let bit1   = 0
let bit0   = 0
let k      = 0
let ideal  = 0
let error  = 0
let worst  = 0
let offset = 0
let tree   = 0
let missed = 0

* R_SEL at every code
dowhile code < 32
  let bits = code
  let bit4 = floor(bits / 16)
  let bits = bits - 16 * bit4
  let bit3 = floor(bits / 8)
  let bits = bits - 8 * bit3
  let bit2 = floor(bits / 4)
  let bits = bits - 4 * bit2
  let bit1 = floor(bits / 2)
  let bit0 = bits - 2 * bit1
  alter vtrim4 dc = supply * bit4
  alter vtrim3 dc = supply * bit3
  alter vtrim2 dc = supply * bit2
  alter vtrim1 dc = supply * bit1
  alter vtrim0 dc = supply * bit0
  set ladder_before = "$curplot"
  op
  strcmp ladder_new "$curplot" "$ladder_before"
  if $ladder_new eq 0
    let missed = missed + 1
  end
  let rsel[code] = (v(sense) - v(ref)) / itest
  let code = code + 1
end

* step error
* The law is scaled to the measured middle code, so the sheet resistance of
* the corner drops out and only the shape of the law is judged.
dowhile k < 32
  let ideal = rsel[16] * (1 + (k - 16) / 80)
  let error = abs(rsel[k] / ideal - 1) * 100
  if error > worst
    let worst = error
  end
  let k = k + 1
end

* tree resistance at code 31
* TOP is the selected tap here. The zero-current offset is taken off so that
* leakage through the off gates does not count.
let offset = v(sense) - v(top)
alter isense dc = iprobe
set ladder_before = "$curplot"
op
strcmp ladder_new "$curplot" "$ladder_before"
if $ladder_new eq 0
  let missed = missed + 1
end
let tree = (v(sense) - v(top) - offset) / iprobe
alter isense dc = 0

* drift at code 16
* These runs come last because they leave the temperature at 85 C.
alter vtrim4 dc = supply
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
option temp = -20
set ladder_before = "$curplot"
op
strcmp ladder_new "$curplot" "$ladder_before"
if $ladder_new eq 0
  let missed = missed + 1
end
let rtc[0] = (v(sense) - v(ref)) / itest
option temp = 27
set ladder_before = "$curplot"
op
strcmp ladder_new "$curplot" "$ladder_before"
if $ladder_new eq 0
  let missed = missed + 1
end
let rtc[1] = (v(sense) - v(ref)) / itest
option temp = 85
set ladder_before = "$curplot"
op
strcmp ladder_new "$curplot" "$ladder_before"
if $ladder_new eq 0
  let missed = missed + 1
end
let rtc[2] = (v(sense) - v(ref)) / itest

* figures
let rsel0_kohm   = rsel[0] / 1k
let rsel16_kohm  = rsel[16] / 1k
let rsel31_kohm  = rsel[31] / 1k
let tc_ppm       = (rtc[2] - rtc[0]) / rtc[1] / 105 * 1e6
let step_err_pct = worst
let tree_kohm    = tree / 1k
* An op that fails leaves the last plot current, so its readings would be stale.
if missed = 0
  echo "rsel0_kohm = $&rsel0_kohm"
  echo "rsel16_kohm = $&rsel16_kohm"
  echo "rsel31_kohm = $&rsel31_kohm"
  echo "tc_ppm = $&tc_ppm"
  echo "step_err_pct = $&step_err_pct"
  echo "tree_kohm = $&tree_kohm"
else
  echo "ERROR ladder: $&missed operating points failed"
  quit 1
end
.endc

.end
