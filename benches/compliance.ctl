*ng_script
* ----------------------------------------------------------------------------
* compliance.ctl   Least incremental impedance over VREF +- 0.5 V
* ----------------------------------------------------------------------------
* The deck forces IOUT with 'vforce iout <return> dc 0' and holds the node
* vref. The result is the vector zmin_ohm, the least dV/dI of the current
* into IOUT while IOUT is within 0.5 V of vref, and the variables iout_low
* and iout_high, the current at -0.5 V and +0.5 V of the sweep.
* The first line must stay *ng_script, or source loads this as a circuit.
*
* The sweep runs in two halves, each from the operating point at 0 V
* outwards, so every point starts from its neighbour and none starts
* afresh far from VREF. One sweep from -0.56 V upwards took its first point
* from a new operating point with the hold's integrator on a clamp, which
* fell back to ngspice's transient operating point and stopped the sweep
* (timestep too small) at slow_cold.

.control
dc vforce 0 0.56 0.01
let offset_v = v(iout) - v(vref)
let current = -i(vforce)
let zinc = deriv(offset_v) / deriv(current)

* The return sits a few mV off vref, so the window is taken on IOUT - VREF
* and not on the sweep.
let outside = abs(offset_v) gt 0.5
let zwindow = zinc + outside * 1e15
meas dc zmin_high min zwindow
meas dc iout_high_a find i(vforce) at=0.5
set zmin_high = "$&zmin_high"
set iout_high = "$&iout_high_a"

dc vforce 0 -0.56 -0.01
let offset_v = v(iout) - v(vref)
let current = -i(vforce)
let zinc = deriv(offset_v) / deriv(current)
let outside = abs(offset_v) gt 0.5
let zwindow = zinc + outside * 1e15
meas dc zmin_low min zwindow
meas dc iout_low_a find i(vforce) at=-0.5
set iout_low = "$&iout_low_a"

let zmin_ohm = zmin_low
if $zmin_high < zmin_low
  let zmin_ohm = $zmin_high
end
.endc
