Ideal three-pole loop with a known gain margin for the double-injection fragment
* ----------------------------------------------------------------------------
* gain_known.sp   Three equal poles with a hand-computed gain margin
* ----------------------------------------------------------------------------
* An inverting gain a0 drives two buffered RC poles, and the third pole is the
* break itself (rsense into cinn). All three sit at
*
*   f1 = 1/(2 pi 10k 10p) = 1.592 MHz
*
* so the return ratio is T(s) = a0/(1 + s/w1)^3.
*
* The phase reaches -180 deg where 3 atan(f/f1) = 180 deg, so f/f1 = tan 60
* = sqrt(3) and
*
*   f180 = 1.732 x 1.592 MHz = 2.757 MHz
*
* There |1 + j sqrt(3)| = 2, so |T| = a0/8 and
*
*   GM = 20 log10(8/a0) = 12.04 dB at a0 = 2
*                       =  6.02 dB at a0 = 4
*                       = -6.02 dB at a0 = 16 (unstable)
*
* The unity crossing solves (1 + (fc/f1)^2)^(3/2) = a0, so fc/f1 is
* sqrt(a0^(2/3) - 1), which is 0.7663 at a0 = 2 and 1.2328 at a0 = 4:
*
*   a0 = 2   fc = 1.220 MHz   PM = 180 - 3 atan(0.7663) = 67.60 deg
*   a0 = 4   fc = 1.962 MHz   PM = 180 - 3 atan(1.2328) = 27.14 deg

.param a0 = 2

* inverting gain
egain  ngain  0      tian_x 0  {-a0}

* first pole
rpole1 ngain  npole1 10k
cpole1 npole1 0      10p
ebuf1  nbuf1  0      npole1 0  1

* second pole
rpole2 nbuf1  npole2 10k
cpole2 npole2 0      10p
eout   nout   0      npole2 0  1

* break, third pole
rsense nout   sense  10k
vtian  tian_x sense  dc 0 ac 0
itian  0      tian_x dc 0 ac 0
cinn   tian_x 0      10p

.control
source benches/tian.ctl
.endc

.end
