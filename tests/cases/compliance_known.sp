Compliance known answer, a current source with a resistance that moves
* ----------------------------------------------------------------------------
* compliance_known.sp   Known least dV/dI over VREF +- 0.5 V
* ----------------------------------------------------------------------------
* 20 uA out of IOUT beside a load current g0 x (1 + k x), x = V - vref.
* Its incremental conductance g0 (1 + 2 k x) is highest at the end of the
* window where k x is positive, so the least impedance is 1 / (5 uS x 1.5)
* = 133.3 kOhm for k = +-0.5, and 200 kOhm for k = 0. Past +-0.52 V the
* conductance is far higher, which the measurement must leave out.

.param k = 0.5
.param g0 = 5u

vref    vref 0   1.65
isource iout 0   20u
bload   iout vref i = {g0}*(v(iout)-v(vref))*(1 + {k}*(v(iout)-v(vref))) + 1m*max(abs(v(iout)-v(vref)) - 0.52, 0)
vforce  iout ret dc 0
vret    ret  vref 0

.control
source benches/compliance.ctl
print zmin_ohm
.endc

.end
