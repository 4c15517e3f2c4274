*ng_script
* ----------------------------------------------------------------------------
* compliance.ctl   Least incremental impedance over VREF +- 0.5 V
* ----------------------------------------------------------------------------
* The deck forces IOUT with 'vforce iout <return> dc 0' and holds the node
* vref. The result is the vector zmin_ohm, the least dV/dI of the current
* into IOUT while IOUT is within 0.5 V of vref.
* The first line must stay *ng_script, or source loads this as a circuit.

.control
dc vforce -0.56 0.56 0.01
let offset_v = v(iout) - v(vref)
let current = -i(vforce)
let zinc = deriv(offset_v) / deriv(current)

* The return sits a few mV off vref, so the window is taken on IOUT - VREF
* and not on the sweep.
let outside = abs(offset_v) gt 0.5
let zwindow = zinc + outside * 1e15
meas dc zmin_ohm min zwindow
.endc
