*ng_script
* ----------------------------------------------------------------------------
* tian.ctl   Loop gain, phase and gain margin by double injection
* ----------------------------------------------------------------------------
* Loop gain after M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving
* for small-signal stability", IEEE Circuits and Devices Magazine, 2001. The
* two injections see the real source and load impedances at the break, which
* a plain voltage break does not.
*
* The deck opens the loop at top level and fills the gap with two sources,
* whose AC magnitudes this script sets:
*
*   vtian  tian_x  <other side>  dc 0 ac 0
*   itian  0       tian_x        dc 0 ac 0
*
* Every other source in the deck must have an AC magnitude of 0. The deck
* sources this file from its own .control block with a path relative to the
* repository root, which must be on sourcepath:
*
*   source benches/tian.ctl
*
* The first line must stay *ng_script, because without it the source command
* loads this file as a new circuit in place of the deck.

.control

* voltage injection
alter itian acmag = 0
alter vtian acmag = 1
set tian_before = "$curplot"
ac dec 100 1k 1g
strcmp tian_new_v "$curplot" "$tian_before"
set tian_vplot = "$curplot"

* current injection
alter vtian acmag = 0
alter itian acmag = 1
ac dec 100 1k 1g
strcmp tian_new_i "$curplot" "$tian_vplot"
alter itian acmag = 0

* return ratio, closed loop goes as 1/(1 + T)
let tian_ok = 0
let tian_d = 2*({$tian_vplot}.i(vtian)*v(tian_x) - {$tian_vplot}.v(tian_x)*i(vtian)) + {$tian_vplot}.v(tian_x) + i(vtian)
let tian_t = tian_d/(1 - tian_d)
let tian_mag = mag(tian_t)
let tian_phase = cph(tian_t)*180/pi
let tian_f = real(frequency)
let tian_n = length(tian_f)

* first unity crossing
let tian_k = 0
let tian_j = 1
while tian_j < tian_n
  if tian_mag[tian_j] <= 1
    let tian_k = tian_j
    break
  end
  let tian_j = tian_j + 1
end

* a second crossing makes the margin ambiguous
let tian_rise = 0
while tian_j < tian_n
  if tian_mag[tian_j] > 1
    let tian_rise = 1
    break
  end
  let tian_j = tian_j + 1
end

* interpolate in log frequency
if tian_k > 0
  let tian_low = tian_k - 1
  let tian_m1 = db(tian_mag[tian_low])
  let tian_m2 = db(tian_mag[tian_k])
  let tian_frac = tian_m1/(tian_m1 - tian_m2)
  let tian_fc = tian_f[tian_low]*exp(tian_frac*ln(tian_f[tian_k]/tian_f[tian_low]))
  let tian_pc = tian_phase[tian_low] + tian_frac*(tian_phase[tian_k] - tian_phase[tian_low])
  let tian_pm = 180 + tian_pc
  let tian_pm = tian_pm - 360*floor((tian_pm + 180)/360)
end

* first fall through -180 deg
let tian_g = 0
let tian_j = 1
while tian_j < tian_n
  if tian_phase[tian_j] <= -180
    let tian_g = tian_j
    break
  end
  let tian_j = tian_j + 1
end

* interpolate in log frequency
if tian_g > 0
  let tian_glow = tian_g - 1
  let tian_p1 = tian_phase[tian_glow]
  let tian_p2 = tian_phase[tian_g]
  let tian_gfrac = (tian_p1 + 180)/(tian_p1 - tian_p2)
  let tian_fg = tian_f[tian_glow]*exp(tian_gfrac*ln(tian_f[tian_g]/tian_f[tian_glow]))
  let tian_g1 = db(tian_mag[tian_glow])
  let tian_g2 = db(tian_mag[tian_g])
  let tian_gm = -(tian_g1 + tian_gfrac*(tian_g2 - tian_g1))
end

* An if whose expression fails takes its else branch, so each check below
* only ever raises tian_ok or tian_gok, and nothing is printed unless every
* step ran.
let tian_gok = 0
if $tian_new_v ne 0
  if $tian_new_i ne 0
    if tian_mag[0] > 1
      if tian_k > 0
        if tian_rise = 0
          if tian_fc > 0
            if abs(tian_pm) <= 180
              let tian_ok = 1
            end
          end
        end
      end
    end
    if tian_phase[0] > -180
      if tian_g > 0
        if tian_fg > 0
          if abs(tian_gm) < 1000
            let tian_gok = 1
          end
        end
      end
    end
  end
end

* A loop whose phase never reaches -180 deg in the sweep has no gain margin to
* judge, so it fails like a missing unity crossing.
if tian_ok = 0
  echo "ERROR tian.ctl: no single unity crossing of the loop gain between 1 kHz and 1 GHz, or an analysis failed"
end
if tian_gok = 0
  echo "ERROR tian.ctl: the loop phase does not fall through -180 deg between 1 kHz and 1 GHz, or an analysis failed"
end
let tian_all = tian_ok*tian_gok
if tian_all = 1
  echo "phase_margin_deg = $&tian_pm"
  echo "crossover_hz = $&tian_fc"
  echo "gain_margin_db = $&tian_gm"
  echo "phase_crossover_hz = $&tian_fg"
else
  quit 1
end

.endc
