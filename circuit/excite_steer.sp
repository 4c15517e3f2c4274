* ----------------------------------------------------------------------------
* excite_steer.sp   Output steering, IOUT or VREF
* ----------------------------------------------------------------------------

.subckt excite_steer AVDD AVSS Z OUT REF PG PGB
xrz     Z   OUT AVSS rppd w=10u l=0.5u                         ; placeholder, always on
.ends excite_steer
