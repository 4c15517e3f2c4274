* ----------------------------------------------------------------------------
* excite_pgood.sp   Supply-and-bias-good detector
* ----------------------------------------------------------------------------
*
* A source from VBP feeds one PMOS V_SG and an rppd drop into det, which is
* pulled down by sinks from VBN at half the source's current. det rises past
* the sense threshold only once IBIAS flows and AVDD covers V_SG, the drop and
* the sense V_GS, so the trip follows the core's own V_T and IBIAS (2.7 V at
* most, with 12 uA at ss and -20 C). Until power-good a second sink holds det
* down, which gives 0.16 to 0.31 V of hysteresis. With IBIAS at zero every
* node keeps a resistive or conducting path and PG sits at AVSS.

.subckt excite_pgood AVDD AVSS VBP VCP VCN VBN PG PGB

* ----------------------------------------------------------------------------
* Headroom replica
* ----------------------------------------------------------------------------

xmps    src  VBP  AVDD AVDD sg13_hv_pmos w=8u l=2u            ; two fifths of a unit source, twice the sinks
xmpd    dio  dio  src  src  sg13_hv_pmos w=8u l=2u            ; one V_SG near V_T, own n-well
xrbp    src  dio  AVSS      rhigh w=0.5u l=645u                ; 2M, keeps src defined with no IBIAS
xrdrop  dio  det  AVSS      rppd w=0.5u l=560.4u               ; 290k, about 0.5 V at the sinks' current
xrpd    det  AVSS AVSS      rhigh w=0.5u l=645u                ; 2M, holds det at AVSS with no IBIAS

* sinks, unit-scaled with their degeneration
xmnk1   det  VBN  k1   AVSS sg13_hv_nmos w=3.375u l=4.5u      ; 0.15 of a unit sink, 1.5 uA
xrk1    k1   AVSS AVSS      rppd w=0.5u l=128.8u               ; 66.7k, 0.1 V
xmnk2   hy   VBN  k2   AVSS sg13_hv_nmos w=1.125u l=4.5u      ; 0.05 of a unit sink, 0.5 uA of hysteresis
xrk2    k2   AVSS AVSS      rppd w=0.5u l=386.5u               ; 200k, 0.1 V
xmnhy   det  PGB  hy   AVSS sg13_hv_nmos w=1u l=1u            ; switch, on until power-good

* ----------------------------------------------------------------------------
* Sense and output
* ----------------------------------------------------------------------------

* The sense device is degenerated so that its gain stays low. With the bare
* device, n1 swung 0.5 V in one 20 us step on a 10 ms ramp and the hold_step
* transient stopped there (timestep too small).
xmns    n1   det  ns   AVSS sg13_hv_nmos w=2u l=1u            ; sense, gain held down by xrns
xrns    ns   AVSS AVSS      rppd w=0.5u l=386.5u               ; 200k
xmpw    n1   det  AVDD AVDD sg13_hv_pmos w=0.5u l=20u         ; weak, 0.1 uA once good

* Kept weak: at 1 uA the power-up decks stopped at the trip (timestep too
* small).
xmpgd   good VBP  AVDD AVDD sg13_hv_pmos w=1u l=20u           ; 50 nA
xmngd   good n1   AVSS AVSS sg13_hv_nmos w=1u l=1u           ; beats the 50 nA pull-up until det trips

* The pull-up of PG and the pull-down of PGB are weak, so both edges take a
* few us and inject no more than tens of nA through the steering switches.
* The MIMs hold PG at AVSS and PGB at AVDD while the supply is too low for
* any device to conduct.
xmpi2   PGB  good AVDD AVDD sg13_hv_pmos w=1u l=5u           ; holds PGB high while good is low
xmni2   PGB  good AVSS AVSS sg13_hv_nmos w=0.5u l=20u         ; about 0.5 uA
xcpgb   PGB  AVDD cap_cmim w=14u l=14u                          ; 0.3 pF
xmpi3   PG   VBP  AVDD AVDD sg13_hv_pmos w=2u l=10u           ; 0.2 uA
xmni3   PG   PGB  AVSS AVSS sg13_hv_nmos w=2u l=2u           ; holds PG low against xmpi3 while PGB is high
xcpg    PG   AVSS cap_cmim w=14u l=14u                          ; 0.3 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xcw1    PG   AVSS cparasitic c=30f                              ; to the steering switches, about 150 um
xcw2    PGB  AVSS cparasitic c=30f                              ; to the steering switches and the hold

.ends excite_pgood
