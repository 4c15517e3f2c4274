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
*
* Two clamps bound vc near REF +- V_clamp, about 0.5 V, the knee of Gm2's
* curve, so a long overload winds C up by at most about 0.8 V (Gm1's fast
* current in the clamp). The clamps' current drains the timer, so the fast
* mode runs while vc sits on a clamp and fades once vc has left it. The
* trigger is taken on vc, which carries only the DC state, so the sine at
* IOUT cannot reach it.
*
* Newton finds the operating point (by dynamic gmin or source stepping) in
* most decks, because vc is set by the loop and cannot leave the clamp window
* while the stepping moves through nanoampere levels, the timer is charged to
* AVDD through a source with some drain conductance, and the levels, replicas
* and mirror diodes carry defined currents. Some decks still fall back to the
* transient operating point. The lossless loop with vc free to run to a rail fell back to the
* transient operating point. The stepping is sensitive to the clamp sizes:
* wider clamps (2u/9u with 40u replicas) and a trigger taken through gates
* both failed it in some decks, so keep these sizes.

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

* The timer node starts at AVSS and is charged by 6.4 nA, and in DC it sits at
* AVDD unless vc is on a clamp (level trigger below). While it is low the
* fast source adds about 30 times the slow tail, and as it rises past
* AVDD - 1 V, about 2 ms after supply-up, the gate device fades that current
* out, so L moves from its fast to its slow value with no edge and vc is
* never touched. Switched versions (an inverter or a Schmitt trigger steering
* the current) stopped the transient at the switch-over (timestep too small).
* At 1.6 nA the operating point failed at fast_hot and the AC benches ran
* about a transient start with the hold still fast, hence 6.4 nA into 6 pF.
* The long source alone gives the timer node almost no conductance below
* AVDD, and the zout deck's plain `ac` fell back to the transient start with
* the timer at AVSS once PGB had reset it during gmin stepping. A short
* device beside it, copied from the keepers' diode, adds about 1 nA and the
* drain conductance that Newton needs. As the only source (10u/0.5u) it
* charged the timer in under 1 ms at slow_cold and the recovery deck rang.
xmptm   timer VBP  AVDD AVDD sg13_hv_pmos w=1u l=150u         ; 6.4 nA into 6 pF
xmptk   timer kp   AVDD AVDD sg13_hv_pmos w=1u l=0.5u         ; conductance for Newton, about 1 nA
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
* Clamp levels, REF +- V_clamp
* ----------------------------------------------------------------------------

* V_clamp is a copy of Gm2's tail through rppd, so it follows Gm2's
* degeneration and sits near the knee of Gm2's curve (about 0.5 V, where the
* correction is 1.6 uA of its 1.8 uA).
xmpcu   upper VBP  AVDD AVDD sg13_hv_pmos w=10u l=10u         ; copy of a Gm2 tail, 0.9 uA
xrcu    upper REF  AVDD rppd w=0.5u l=1200u                    ; V_clamp with the replica's share taken out
xrcl    REF  lower AVDD rppd w=0.5u l=1200u                    ; matched to xrcu
xmncl   lower nbias AVSS AVSS sg13_hv_nmos w=2u l=16u          ; 0.9 uA, the unbalanced part flows into REF

* NMOS bias
xmpnb   nbias VBP  AVDD AVDD sg13_hv_pmos w=10u l=10u         ; 0.9 uA
xmnnb   nbias nbias AVSS AVSS sg13_hv_nmos w=2u l=16u          ; diode of the NMOS copies

* replicas at the clamp levels
xmpru   upper_gate upper_gate upper AVDD sg13_hv_pmos w=4u l=2u  ; 90 nA, weak inversion
xmnru   upper_gate nbias AVSS AVSS sg13_hv_nmos w=0.5u l=40u     ; a tenth of xmnnb
xmprl   lower_gate VBP AVDD AVDD sg13_hv_pmos w=1u l=10u         ; a tenth of a tail copy
xmnrl   lower_gate lower_gate lower AVSS sg13_hv_nmos w=4u l=2u  ; 90 nA, weak inversion

* ----------------------------------------------------------------------------
* Clamps on vc and the level trigger
* ----------------------------------------------------------------------------

* Each clamp is a ninetieth of its replica, so it carries about 1 nA with vc at
* its level and a thousandth of that 0.2 V inside it. The two currents are
* summed in trigger and drain the timer a hundred times over, so about 50 pA
* in a clamp outruns the 6.4 nA charge. The fast mode then pushes Gm1's fast
* current into the clamp, which holds it on until vc leaves, and fades as the
* timer recharges. With the fast current the clamps work in strong inversion
* and vc stands about 0.8 V from REF.
*
* The trigger takes a hundred and not ten times the clamp current because Gm1
* must carry the clamp current at the trip. At ten times, port stood 20 mV
* from REF when the fast mode set in and then stepped back, and IOUT's DC
* impedance fell from 151 to 94 kOhm over that step at fast_hot (compliance
* deck). At a hundred times it stays at 143 kOhm or more.
xmpcv   trigger upper_gate vc AVDD sg13_hv_pmos w=1u l=45u      ; vc above REF + V_clamp
xmncv   trigger_p lower_gate vc AVSS sg13_hv_nmos w=1u l=45u    ; vc below REF - V_clamp
xmptd   trigger_p trigger_p AVDD AVDD sg13_hv_pmos w=1u l=10u  ; folds the lower clamp's current
xmpto   trigger trigger_p AVDD AVDD sg13_hv_pmos w=1u l=10u    ; matched to xmptd
xmntd   trigger trigger AVSS AVSS sg13_hv_nmos w=0.5u l=50u    ; sum of both clamps, small gate for the pA trip
xmnto   tlim  trigger AVSS AVSS sg13_hv_nmos w=2u l=2u         ; a hundred times, beats the 6.4 nA timer charge

* A hundred times the fast-mode clamp current pulled the timer down at
* about 1 V/us, and recovery decks stopped at the trigger (timestep too
* small), so the drain is held to about 90 nA. At 0.45 uA one deck at
* fast_hot still stopped.
xmnlim  timer nbias tlim AVSS sg13_hv_nmos w=1u l=80u          ; a tenth of xmnnb

* Keepers: each mirror input carries about 6 pA with both clamps off. A diode
* with no current leaves its node with no conductance (about 1e-20 A with vc
* at REF), and Newton then accepted points that broke KCL by nA at the timer
* and vc and lost DC sweeps at slow_cold. The 13 pA in the trigger diode
* drains 1.3 nA, a fifth of the timer's charge.
xmpk1   kn   VBP  AVDD AVDD sg13_hv_pmos w=1u l=600u          ; 1.6 nA, as the slow tail
xmnkd   kn   kn   AVSS AVSS sg13_hv_nmos w=10u l=2u           ; weak-inversion diode
xmnk2   kp   kn   AVSS AVSS sg13_hv_nmos w=10u l=2u           ; 1.6 nA into the PMOS diode
xmpkd   kp   kp   AVDD AVDD sg13_hv_pmos w=10u l=2u           ; weak-inversion diode
xmnkp   trigger_p kn AVSS AVSS sg13_hv_nmos w=1u l=50u        ; a 250th, about 6 pA
xmpkt   trigger kp AVDD AVDD sg13_hv_pmos w=1u l=50u          ; a 250th, about 6 pA


* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xcw1    port  AVSS cparasitic c=2f                               ; rhigh end to Gm1 gate and Gm2 drain, about 25 um of Metal1
xcw2    vc    AVSS cparasitic c=8f                               ; integrator node across the 140 um MIM
xcw3    mir   AVSS cparasitic c=3f                               ; mirror gates beside the pair
xcw4    tail1 AVSS cparasitic c=3f                               ; tail to pair and fast source
xcw5    timer AVSS cparasitic c=5f                               ; timer MIM to the fade device
xcw6    upper AVSS cparasitic c=5f                               ; clamp level along its rppd
xcw7    lower AVSS cparasitic c=5f                               ; same for the lower level
xcw8    trigger AVSS cparasitic c=3f                             ; clamp drains to the timer sink

.ends excite_hold
