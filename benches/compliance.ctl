*ng_script
* ----------------------------------------------------------------------------
* compliance.ctl   Least incremental impedance over VREF +- 0.5 V
* ----------------------------------------------------------------------------
* The deck forces IOUT with 'vforce iout <return> dc 0' and holds the node
* vref. The result is the vector zmin_ohm, the least dV/dI of the current
* into IOUT while IOUT is within 0.5 V of vref.
* The first line must stay *ng_script, or source loads this as a circuit.

.control
dc vforce -0.55 0.55 0.01
let offset_v = v(iout) - v(vref)
let current = -i(vforce)
let zinc = deriv(offset_v) / deriv(current)
meas dc zmin_ohm min zinc from=-0.5 to=0.5
.endc
