Ideal two-pole loop whose phase never reaches -180 deg
* ----------------------------------------------------------------------------
* gain_two_pole.sp   Two poles, unity crossing but no phase crossing
* ----------------------------------------------------------------------------
* An inverting gain of 10 drives one buffered RC pole, and the second pole is
* the break itself (rsense into cinn):
*
*   f1 = 1/(2 pi 10k 10p) = 1.592 MHz
*   f2 = 1/(2 pi 10k 1p)  = 15.92 MHz
*
* The loop gain is 10 at 1 kHz and crosses unity near 12.4 MHz with about
* 59 deg of margin. At 1 GHz the phase is only
*
*   -(atan(1000/1.592) + atan(1000/15.92)) = -(89.91 + 89.09) = -179.00 deg
*
* and two poles never take it past -180 deg, so the sweep has no phase
* crossing and no gain margin.

.param a0 = 10

* inverting gain
egain  ngain  0      tian_x 0  {-a0}

* first pole
rpole1 ngain  npole1 10k
cpole1 npole1 0      10p
eout   nout   0      npole1 0  1

* break, second pole
rsense nout   sense  10k
vtian  tian_x sense  dc 0 ac 0
itian  0      tian_x dc 0 ac 0
cinn   tian_x 0      1p

.control
source benches/tian.ctl
.endc

.end
