* ----------------------------------------------------------------------------
* excite_steer.sp   Output steering, IOUT or VREF
* ----------------------------------------------------------------------------
*
* Z always has a path, to VREF until power-good and to IOUT after, so the
* replicas stay saturated and the change-over does not glitch. The two gates
* of each pair move one after the other (PGB falls, then PG rises), so both
* paths conduct through their PMOS for a moment and Z is never left open.

.subckt excite_steer AVDD AVSS Z OUT REF PG PGB

* to IOUT once power is good
* Kept small for IOUT's capacitance: 4 to 9 kOhm over VREF +- 0.6 V at
* slow_cold, 0.25 V at the 27 uA of code 0 with VIN 0.2 V off VREF.
xmno    Z    PG   OUT  AVSS sg13_hv_nmos w=0.5u l=0.45u      ; small for IOUT capacitance
xmpo    Z    PGB  OUT  AVDD sg13_hv_pmos w=1u l=0.4u        ; twice xmno for the PMOS mobility

* to VREF until then
* 1 um rather than the smallest devices, because with 0.3 um ones more of the
* 10 ms power-up runs stopped (timestep too small).
xmnr    Z    PGB  REF  AVSS sg13_hv_nmos w=1u l=0.45u       ; carries the core idle current to VREF
xmpr    Z    PG   REF  AVDD sg13_hv_pmos w=1u l=0.4u         ; matched to xmnr

.ends excite_steer
