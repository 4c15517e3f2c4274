* ----------------------------------------------------------------------------
* excite_hold.sp   DC hold of IOUT, resistor and gyrator inductor
* ----------------------------------------------------------------------------
*
* The hold is a resistor from OUT to port in series with a gyrator inductor
* from port to REF. Gm1 integrates port against REF onto C at vc, and Gm2
* draws Gm2 (vc - REF) from port, so L = C/(Gm1 Gm2). The integrator has no
* loss, so at DC port sits at REF less Gm1's offset, Gm1 works near zero input
* and the loop takes out Gm2's offset. The DC hold is then the resistor alone.
* C returns to REF, so vc starts at REF when the supply comes up and the hold
* starts at its zero-current level without a preset switch.

.subckt excite_hold AVDD AVSS OUT REF VBP VCN PGB

* ----------------------------------------------------------------------------
* Series resistor
* ----------------------------------------------------------------------------

xrser   OUT  port AVDD rhigh w=0.5u l=71u                      ; 220 kOhm, damps the electrodes and sets the DC hold

* ----------------------------------------------------------------------------
* Slow tail, about 1.6 nA
* ----------------------------------------------------------------------------

* One long device, not a series stack: a stack of ten left nodes with
* nanoampere conductance that stopped the operating point.
xmpt1   tail1 VBP  AVDD AVDD sg13_hv_pmos w=1u l=600u         ; 1/3000 of a unit source at the same V_SG

* ----------------------------------------------------------------------------
* Fast mode and power-up timer
* ----------------------------------------------------------------------------

* The timer node starts at AVSS and is charged by 6.4 nA. While it is low the
* fast source adds about 30 times the slow tail, and as it rises past
* AVDD - 1 V, about 2 ms after supply-up, the gate device fades that current
* out, so L moves from its fast to its slow value with no edge and vc is
* never touched. Switched versions (an inverter or a Schmitt trigger steering
* the current) stopped the transient at the switch-over (timestep too small).
* At 1.6 nA the operating point failed at fast_hot and the AC benches ran
* about a transient start with the hold still fast, hence 6.4 nA into 6 pF.
xmptm   timer VBP  AVDD AVDD sg13_hv_pmos w=1u l=150u         ; 6.4 nA into 6 pF
xctm    timer AVSS cap_cmim w=63u l=63u                        ; 6 pF, starts discharged at supply-up
xmtr    timer PGB  AVSS AVSS sg13_hv_nmos w=1u l=1u           ; holds the timer at its start until power-good
xmpf1   fast1 VBP  AVDD AVDD sg13_hv_pmos w=1u l=20u          ; about 30 times xmpt1, so L falls thirtyfold
xmpfg   tail1 timer fast1 fast1 sg13_hv_pmos w=1u l=2u        ; own n-well, cuts off as timer nears AVDD

* ----------------------------------------------------------------------------
* Gm1 into vc
* ----------------------------------------------------------------------------

* The pair's n-well is on AVDD. On the tail, its drain junction at vc was
* forward-biased when OUT fell far below REF (IOUT open, VIN driven) and
* discharged C by 130 mV, which took 2.5 ms to win back.
xmp1a   mir  port tail1 AVDD sg13_hv_pmos w=3u l=4u           ; 12 um2, 1.8 mV sigma for the pair, small gate on port
xmp1b   vc   REF  tail1 AVDD sg13_hv_pmos w=3u l=4u           ; matched to xmp1a
xmnmd   mir  mir  AVSS AVSS sg13_hv_nmos w=4u l=8u            ; 32 um2, 1.8 mV sigma for the pair
xmnmo   vc   mir  AVSS AVSS sg13_hv_nmos w=4u l=8u            ; matched to xmnmd

* integrator
* The mirror pole lags Gm1 and gave the inductor a negative series resistance
* from about 5 to 30 kHz, so a zero resistor is placed in series with C.
xcint   vc   cz   cap_cmim w=140u l=140u                       ; 30 pF, sets L with Gm1 and Gm2
xrz     cz   REF  AVDD rppd w=1u l=320u                        ; 83 kOhm, zero below the mirror pole at fast_hot

* ----------------------------------------------------------------------------
* Gm2, correction current at port
* ----------------------------------------------------------------------------

* Split tails with the degeneration between the sources drop no DC voltage,
* and each side can carry at most both tails, so the correction stays within
* twice 0.9 uA either way.
xmpt3a  src3a VBP  AVDD AVDD sg13_hv_pmos w=10u l=10u         ; a tenth of a unit source
xmpt3b  src3b VBP  AVDD AVDD sg13_hv_pmos w=10u l=10u         ; matched to xmpt3a
xrdeg   src3a src3b AVDD rppd w=0.5u l=700u                    ; 360 kOhm, Gm2 about 3.4 uS
xmp3a   dr3a REF  src3a src3a sg13_hv_pmos w=8u l=4u          ; wide, so that 2/gm stays small against the degeneration
xmp3b   port vc   src3b src3b sg13_hv_pmos w=8u l=4u          ; matched to xmp3a
xmnc3a  dr3a VCN  ns3a AVSS sg13_hv_nmos w=2u l=1u            ; cascode, wide-swing diode taken at its drain
xmn3a   ns3a dr3a AVSS AVSS sg13_hv_nmos w=2u l=16u           ; 32 um2, long for output resistance
xmnc3b  port VCN  ns3b AVSS sg13_hv_nmos w=2u l=1u            ; cascode, matched to xmnc3a
xmn3b   ns3b dr3a AVSS AVSS sg13_hv_nmos w=2u l=16u           ; matched to xmn3a

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xcw1    port  AVSS cparasitic c=2f                               ; rhigh end to Gm1 gate and Gm2 drain, about 25 um of Metal1
xcw2    vc    AVSS cparasitic c=8f                               ; integrator node across the 140 um MIM
xcw3    mir   AVSS cparasitic c=3f                               ; mirror gates beside the pair
xcw4    tail1 AVSS cparasitic c=3f                               ; tail to pair and fast source
xcw5    timer AVSS cparasitic c=5f                               ; timer MIM to the fade device

.ends excite_hold
