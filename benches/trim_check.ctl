*ng_script
* ----------------------------------------------------------------------------
* trim_check.ctl   Trim pins at their code after the operating point
* ----------------------------------------------------------------------------
* A failed operating point falls back to a transient one, which could leave
* the trim pins at their start, so the pins are checked before any analysis
* that uses it. The deck sets trim_set4..trim_set0 with .csparam.
* The first line must stay *ng_script, or source loads this as a circuit.

.control
let trim_err = abs(v(trim4) - trim_set4) + abs(v(trim3) - trim_set3) + abs(v(trim2) - trim_set2)
let trim_err = trim_err + abs(v(trim1) - trim_set1) + abs(v(trim0) - trim_set0)
if trim_err > 0.1
  echo "ERROR: the trim pins do not hold the code at the operating point"
  quit 1
end
.endc
