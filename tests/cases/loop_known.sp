Ideal loop with a known phase margin for the double-injection fragment
* ----------------------------------------------------------------------------
* loop_known.sp   Ideal loop with a hand-computed phase margin
* ----------------------------------------------------------------------------
* An integrator and one buffered RC pole drive the break through 10 kOhm into
* 0.3 pF, the worst SENSE source and a mid INN load. The return ratio is
*
*   T(s) = (wu/s) / ((1 + s/w2) (1 + s/wl))
*
*   fu = gm_int/(2 pi cint)         = 9.549 MHz at gm_int = 60u
*   f2 = 1/(2 pi rpole cpole)       = 31.83 MHz
*   fl = 1/(2 pi rsense cinn)       = 53.05 MHz (the pole of the break itself)
*
* The crossover solves fc = fu/sqrt((1 + (fc/f2)^2) (1 + (fc/fl)^2)). Started
* at fc = fu, the iteration gives 9.002, 9.059, 9.053 and 9.054 MHz, so
*
*   fc = 9.054 MHz
*   PM = 90 - atan(9.054/31.83) - atan(9.054/53.05)
*      = 90 - 15.88 - 9.69 = 64.44 deg
*
* At gm_int = 120u, fu = 19.10 MHz and the iteration gives 15.41, 16.51,
* 16.19, 16.28, 16.26 MHz, so fc = 16.26 MHz and
*
*   PM = 90 - atan(16.26/31.83) - atan(16.26/53.05)
*      = 90 - 27.06 - 17.04 = 45.90 deg
*
* The phase reaches -180 deg where atan(f/f2) + atan(f/fl) = 90 deg, that is
* at f180 = sqrt(f2 fl) = 41.09 MHz for either gm_int. There f/f2 = 1.291 and
* f/fl = 0.7746, so the poles divide the integrator's fu/f by
* sqrt(2.667 x 1.600) = 2.066:
*
*   gm_int = 60u    |T| = (9.549/41.09)/2.066 = 0.1125   GM = 18.98 dB
*   gm_int = 120u   |T| = (19.10/41.09)/2.066 = 0.2250   GM = 12.96 dB
*
* A plain voltage break reads a(s) + s rsense cinn instead, which an ngspice
* run of this loop with vtian alone put at 73.6 deg (8.07 MHz) and 59.9 deg
* (14.1 MHz) for the two values.
*
* At gm_int = 1p the loop gain is 1.6e-4 at 1 kHz, and at gm_int = 10 it is
* still 2.68 at 1 GHz. Neither has a unity crossing in the sweep.

.param gm_int = 60u

* integrator
gint   nint   0      tian_x 0  {gm_int}  ; sets fu with cint
cint   nint   0      1p                  ; round value for the hand figures

* second pole
epole  npa    0      nint   0  1
rpole  npa    npole  10k                 ; f2 = 31.83 MHz with cpole
cpole  npole  0      0.5p

* SENSE side of the break
eout   nout   0      npole  0  1
rsense nout   sense  10k                 ; highest ladder source impedance

* probe and INN side
vtian  tian_x sense  dc 0 ac 0
itian  0      tian_x dc 0 ac 0
cinn   tian_x 0      0.3p                ; mid OTA input load

.control
source benches/tian.ctl
.endc

.end
