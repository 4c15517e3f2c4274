* ----------------------------------------------------------------------------
* excite_core.sp   OTA and class-AB CCII, conveyed output at Z
* ----------------------------------------------------------------------------
*
* The folded cascode's output branch runs from its PMOS mirror into Y, through
* the floating class-AB pair, into ng and down its NMOS cascode, so both
* output gates take the OTA's signal current directly. Y is the PMOS output
* gate and ng the NMOS output gate. X and Z share gates and cascode biases, so
* Z carries X's current with the cascodes' impedance.

.subckt excite_core AVDD AVSS INP INN X Z REF VBP VCP VCN VBN

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* tail, 20 uA
xmpt    tail VBP  AVDD AVDD sg13_hv_pmos w=40u l=2u ng=4      ; two unit sources

* input pair, own n-well on the tail
xmpinp  fp   INP  tail tail sg13_hv_pmos w=100u l=2u ng=10    ; W*L 200 um2 for 0.3 mV sigma; gm about 130 uS at 10 uA
xmpinn  fn   INN  tail tail sg13_hv_pmos w=100u l=2u ng=10    ; matched to INP side

* folding sinks, 20 uA each, degenerated
xmnsp   fp   VBN  sp   AVSS sg13_hv_nmos w=45u l=4.5u ng=4    ; two unit sinks, W*L 200 um2
xrsp    sp   AVSS AVSS      rppd w=1u l=19.19u                 ; 5k, gm/I of the sink near 4.6
xmnsn   fn   VBN  sn   AVSS sg13_hv_nmos w=45u l=4.5u ng=4    ; matched to fp side
xrsn    sn   AVSS AVSS      rppd w=1u l=19.19u                 ; matched to xrsp

* NMOS cascodes
xmncp   ng   VCN  fp   AVSS sg13_hv_nmos w=10u l=1u ng=2      ; 10 uA, short for speed at the folding node
xmncn   dn   VCN  fn   AVSS sg13_hv_nmos w=10u l=1u ng=2      ; matched to xmncp

* PMOS cascode mirror load
xmpmo   mo   dn   AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2      ; W*L 40 um2: 200 um2 put the mirror pole at 6 MHz, inside crossover
xmpmd   md   dn   AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2      ; diode side
xmpco   Y    VCP  mo   AVDD sg13_hv_pmos w=20u l=1u ng=2      ; cascode into Y
xmpcd   dn   VCP  md   AVDD sg13_hv_pmos w=20u l=1u ng=2      ; cascode, gate of mirror taken at its drain (wide swing)

* ----------------------------------------------------------------------------
* Class-AB control
* ----------------------------------------------------------------------------

* The floating pair and its references run at about 0.5 V of overdrive, so
* the output gates' swing of up to 0.1 V at the peaks moves the pair's split
* by about a third and neither side leaves strong inversion. The floating
* PMOS sits in an n-well on its own source to get that overdrive at 3.0 V.

* floating pair, 10 uA of the output branch
xmnf    Y    vbnab ng  AVSS sg13_hv_nmos w=1u l=2.6u          ; 5 uA at rest, narrow and long for overdrive
xmpf    ng   vbpab Y   Y    sg13_hv_pmos w=2u l=1.6u          ; 5 uA at rest, same reason

* gate references, 10 uA each
xmpab   vbnab VBP AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2      ; unit source, no cascode, to leave the diode stack 0.5 V at 3.0 V
xmnfr   vbnab vbnab nab AVSS sg13_hv_nmos w=2u l=2.6u         ; twice xmnf, same density at 10 uA
xmnor   nab  nab  AVSS AVSS sg13_hv_nmos w=7u l=5u            ; one finger of the NMOS output device, so I_Q = 3 x 10 uA
xmpor   pbb  pbb  AVDD AVDD sg13_hv_pmos w=10.67u l=3.2u      ; one finger of the PMOS output device, so I_Q = 3 x 10 uA
xmpfr   vbpab vbpab pbb pbb sg13_hv_pmos w=4u l=1.6u          ; twice xmpf, same density at 10 uA
xmnab   vbpab VBN  rab  AVSS sg13_hv_nmos w=22.5u l=4.5u ng=2 ; unit sink
xrnab   rab  AVSS AVSS      rppd w=1u l=38.65u                 ; unit degeneration

* ----------------------------------------------------------------------------
* Output devices at X, 30 uA at rest
* ----------------------------------------------------------------------------

xmpo    po   Y    AVDD AVDD sg13_hv_pmos w=32u l=3.2u ng=3    ; W*L 102 um2 for 0.5% replica match
xmpoc   X    VCP  po   AVDD sg13_hv_pmos w=40u l=1u ng=4      ; wide so that V_SG stays low at 2.8 I_Q
xmnoc   X    VCN  no   AVSS sg13_hv_nmos w=20u l=1u ng=2      ; wide for the same reason
xmno    no   ng   AVSS AVSS sg13_hv_nmos w=21u l=5u ng=3      ; W*L 105 um2 for 0.8% replica match

* replicas at Z, matched to the output devices
xmpr    pr   Y    AVDD AVDD sg13_hv_pmos w=32u l=3.2u ng=3    ; copy of xmpo
xmprc   Z    VCP  pr   AVDD sg13_hv_pmos w=40u l=1u ng=4      ; copy of xmpoc
xmnrc   Z    VCN  nr   AVSS sg13_hv_nmos w=20u l=1u ng=2      ; copy of xmnoc
xmnr    nr   ng   AVSS AVSS sg13_hv_nmos w=21u l=5u ng=3      ; copy of xmno

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

* A copy of the output stage at twice its size drives half the ladder's
* 11.875 kOhm, so comp follows X. The Miller capacitors hang on comp, so
* their current never reaches X and Z does not copy it. At twice the size the
* copy loads the gates with more than the OTA's gm1 times the stage's gain
* above the Miller corner, so the loop gain stays under one there.
xmpd    pd   Y    AVDD AVDD sg13_hv_pmos w=64u l=3.2u ng=6    ; twice xmpo
xmpdc   comp VCP  pd   AVDD sg13_hv_pmos w=80u l=1u ng=8      ; twice xmpoc
xmndc   comp VCN  nd   AVSS sg13_hv_nmos w=40u l=1u ng=4      ; twice xmnoc
xmnd    nd   ng   AVSS AVSS sg13_hv_nmos w=42u l=5u ng=6      ; twice xmno
xrd     comp REF  AVSS      rppd w=1u l=22.84u                 ; 5.94k, half the ladder
xccp    comp Y    cap_cmim w=28u l=28u                         ; 1.2 pF: 66 deg at the fastest crossing, 1.7% at 1 MHz
xccn    comp ng   cap_cmim w=28u l=28u                         ; same on the NMOS gate, so Y and ng move together

* ----------------------------------------------------------------------------
* Current bound
* ----------------------------------------------------------------------------

* comp - VREF is twice the stages' net drive times xrd, so a window on comp
* bounds IOUT at V_th / (2 xrd) and the bound follows the ladder's rppd. Each
* clamp is a two-stage comparator whose output stage is off at its rail
* inside the window, so it adds nothing to the gate nodes in normal use. Once
* out of the window the first stage's R-C turns it into a P-I controller
* that beats the OTA's full output current. The push clamp drives Y and the
* pull clamp ng, the gate of the device that conducts in each fault, because
* a current into the other gate had to cross the floating pair and left 16
* deg of clamp margin at fast_hot.
*
* Matching for the layout: xrth1/xrtl1 and xrth2/xrtl2 are one width and
* orientation, interleaved, since their ratio sets the bound. xmnh1/xmnh2,
* xmph1/xmph2, xmpl1/xmpl2 and xmnl1/xmnl2 are common-centroid pairs, since
* their offset moves the bound. xrd and the ladder's rppd units share width
* and head design, as today.

* thresholds, VREF +- 0.262 of the half supply
xrth1   AVDD thi  AVSS rhigh w=1u l=274.4u                     ; 0.738 of the divider, 3 uA
xrth2   thi  REF  AVSS rhigh w=1u l=97.4u                      ; 0.262: 0.39 V at 3.0 V clears the 0.371 V peak at 250 mV
xrtl2   REF  tlo  AVSS rhigh w=1u l=97.4u                      ; same as xrth2
xrtl1   tlo  AVSS AVSS rhigh w=1u l=274.4u                     ; same as xrth1

* push clamp, comp above thi sources current into Y
xmnht   hs   VBN  rht  AVSS sg13_hv_nmos w=22.5u l=4.5u ng=2  ; unit sink, 10 uA
xrht    rht  AVSS AVSS      rppd w=1u l=38.65u                 ; unit degeneration
xmnh1   ha   comp hs   AVSS sg13_hv_nmos w=2u l=2u            ; small gm for the clamp's crossover
xmnh2   hd   thi  hs   AVSS sg13_hv_nmos w=2u l=2u            ; matched to xmnh1
xmph2   hd   hd   AVDD AVDD sg13_hv_pmos w=4u l=4u            ; mirror diode
xmph1   ha   hd   AVDD AVDD sg13_hv_pmos w=4u l=4u            ; pulls ha to AVDD inside the window
xrzh    ha   hz   AVSS      rhigh w=1u l=84.5u                 ; 125k, proportional part
xczh    hz   AVDD cap_cmim w=44u l=44u                         ; 3 pF, integrator zero near 0.4 MHz
xmpi    Y    ha   ps1  AVDD sg13_hv_pmos w=8u l=1u            ; off with V_SG = 0 inside the window
xrpi    ps1  AVDD AVSS      rppd w=1u l=77.3u                  ; 20k for the clamp gm, 21 uA in the fault at slow_cold with ha 0.5 V above its floor

* pull clamp, comp below tlo sinks current from ng
xmplt   ls   VBP  AVDD AVDD sg13_hv_pmos w=20u l=2u ng=2      ; unit source, 10 uA
xmpl1   la   comp ls   ls   sg13_hv_pmos w=4u l=2u            ; n-well on ls, small gm as xmnh1
xmpl2   ld   tlo  ls   ls   sg13_hv_pmos w=4u l=2u            ; matched to xmpl1
xmnl2   ld   ld   AVSS AVSS sg13_hv_nmos w=2u l=4u            ; mirror diode
xmnl1   la   ld   AVSS AVSS sg13_hv_nmos w=2u l=4u            ; pulls la to AVSS inside the window
xrzl    la   lz   AVSS      rhigh w=1u l=84.5u                 ; same as xrzh
xczl    lz   AVSS cap_cmim w=44u l=44u                         ; same as xczh
xmni    ng   la   ns1  AVSS sg13_hv_nmos w=4u l=1u            ; off with V_GS = 0 inside the window
xrni    ns1  AVSS AVSS      rppd w=1u l=77.3u                  ; same as xrpi

.ends excite_core
