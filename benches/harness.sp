* ----------------------------------------------------------------------------
* harness.sp   Supplies, references and trim pins for the benches
* ----------------------------------------------------------------------------
*
* The deck sets code, ramp0 (supply at t=0 as a share of vdd), tramp and ttrim
* (trim pins rise over 10 ns at ttrim when ramp0 is 0), places the DUT, and
* loads iout to ret. A deck that sets trim_follow = 1 ramps the trim pins with
* the supply instead.

.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

* supply and references
vdd    avdd   0 dc {vdd}   pwl(0 {vdd*ramp0}   {tramp} {vdd})
vref   vref_s 0 dc {vdd/2} pwl(0 {vdd*ramp0/2} {tramp} {vdd/2})
rref   vref_s vref 10
vcm    vcm_s  0 dc {vdd/2} pwl(0 {vdd*ramp0/2} {tramp} {vdd/2})
rcm    vcm_s  ret 100

* bias current, 10 MOhm source, ramped with the supply
* A corner's params are placed after the deck, so a corner that sets ibias_a
* overrides this default.
.param ibias_a = 10u
ibias  0 ibias dc {ibias_a} pwl(0 {ibias_a*ramp0} {tramp} {ibias_a})
rbias  ibias 0 10meg

* trim pins, 1 kOhm and 10 ns edges
* Where the supply does not ramp the pins start at the code, because a
* transient operating point takes each PWL at t = 0. With trim_follow = 1 the
* middle point moves to the end of the supply ramp at the full level, so the
* pins rise with AVDD. At 0 both expressions reduce to the former values.
.param trim_follow = 0
.param trim_at = {ttrim + trim_follow*(tramp - ttrim)}
.param trim_ramp = {ramp0 + trim_follow*(1 - ramp0)}
vt4    trim4_s 0 dc {vdd*bit4} pwl(0 {vdd*bit4*ramp0} {trim_at} {vdd*bit4*trim_ramp} {trim_at+10n} {vdd*bit4})
vt3    trim3_s 0 dc {vdd*bit3} pwl(0 {vdd*bit3*ramp0} {trim_at} {vdd*bit3*trim_ramp} {trim_at+10n} {vdd*bit3})
vt2    trim2_s 0 dc {vdd*bit2} pwl(0 {vdd*bit2*ramp0} {trim_at} {vdd*bit2*trim_ramp} {trim_at+10n} {vdd*bit2})
vt1    trim1_s 0 dc {vdd*bit1} pwl(0 {vdd*bit1*ramp0} {trim_at} {vdd*bit1*trim_ramp} {trim_at+10n} {vdd*bit1})
vt0    trim0_s 0 dc {vdd*bit0} pwl(0 {vdd*bit0*ramp0} {trim_at} {vdd*bit0*trim_ramp} {trim_at+10n} {vdd*bit0})
rt4    trim4_s trim4 1k
rt3    trim3_s trim3 1k
rt2    trim2_s trim2 1k
rt1    trim1_s trim1 1k
rt0    trim0_s trim0 1k
