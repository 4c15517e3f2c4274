ladder_law: R_SEL of the trim ladder at every code
* ----------------------------------------------------------------------------
* ladder_law.sp   R_SEL of the trim ladder against code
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
* survive the operating points.
let supply = @vsupply[dc]
let itest  = 20u
let rsel   = vector(32)
let code   = 0
let bits   = 0
let bit4   = 0
let bit3   = 0
let bit2   = 0
let bit1   = 0
let bit0   = 0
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

* An op that fails leaves the last plot current, so its readings would be stale.
if missed > 0
  echo "ERROR ladder_law: $&missed operating points failed"
  quit 1
end

* one row a code
* The constants plot has no scale for wrdata, so the table is built in a new
* plot with the code as its scale.
setplot new
let code      = vector(32)
let rsel_kohm = const.rsel / 1k
setscale code
set wr_singlescale
set wr_vecnames
wrdata ladder_law.dat rsel_kohm

let rsel0_kohm  = rsel_kohm[0]
let rsel16_kohm = rsel_kohm[16]
let rsel31_kohm = rsel_kohm[31]
echo "rsel0_kohm = $&rsel0_kohm"
echo "rsel16_kohm = $&rsel16_kohm"
echo "rsel31_kohm = $&rsel31_kohm"
.endc

.end
