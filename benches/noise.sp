noise: current noise at IOUT into 1 kOhm from .noise, VIN at VREF
* ----------------------------------------------------------------------------
* noise.sp   Current noise density at IOUT
* ----------------------------------------------------------------------------
.include circuit/cirque_excite.sp
.include benches/harness.sp
xdut   avdd 0 vin vref ibias trim4 trim3 trim2 trim1 trim0 iout cirque_excite
.param code=16 ramp0=1 tramp=10u ttrim=10n

* The load is noiseless so that the figure is the driver's alone. Its own
* 4.1 pA/rtHz at 27 C would otherwise be read as the driver's.
vsig   vin_s 0 dc {vdd/2} ac 1
rsig   vin_s vin 1k
rload  iout ret 1k noisy=0

* kit resistors beside an ideal one, 10 nA each
ichk1  0 chk1 dc 10n
xrchk1 chk1 0 0 rppd w=1u l=38.65u
ichk2  0 chk2 dc 10n
xrchk2 chk2 0 0 rhigh w=1u l=203u
ichk3  0 chk3 dc 10n
rchk3  chk3 0 10k

* ngspice runs no .noise under KLU, so the sparse solver is chosen.
.option sparse
.csparam trim_set4={vdd*bit4} trim_set3={vdd*bit3} trim_set2={vdd*bit2} trim_set1={vdd*bit1} trim_set0={vdd*bit0}

.control
save v(chk1) v(chk2) v(chk3) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
op
source benches/trim_check.ctl
let r_rppd  = v(chk1)/10n
let r_rhigh = v(chk2)/10n
let r_ideal = v(chk3)/10n
set noise_op = "$curplot"
set noise_fail = 0

* Every spectrum runs from 1 kHz at 10 points a decade, so points 0, 10, 20
* and 30 are 1 kHz, 10 kHz, 100 kHz and 1 MHz. meas does not read a noise
* plot, so the points are taken by index.
foreach node chk1 chk2 chk3 iout
  set noise_before = "$curplot"
  strcmp noise_other "$node" "iout"
  if $noise_other = 0
    noise v(iout,ret) vsig dec 10 1k 10meg
  else
    noise v($node) vsig dec 10 1k 10meg
  end
  strcmp noise_new "$curplot" "$noise_before"
  if $noise_new = 0
    set noise_fail = 1
  end
  setplot previous
  set noise_plot_$node = "$curplot"
  if length(onoise_spectrum) < 41
    set noise_fail = 1
  end
end

if $noise_fail = 1
  echo "ERROR noise: a noise analysis failed or stopped short"
  quit 1
end

* poly resistors make thermal noise
* The kit's resistors are a compiled model, whose noise has to be seen before
* the driver's figure is read. Each is compared at 10 kHz with an ideal
* resistor at the same temperature, scaled to its value.
setplot $noise_op
let en_ideal = {$noise_plot_chk3}.onoise_spectrum[10]
let noise_temp_k = en_ideal^2/(4*boltz*r_ideal)
let noise_rppd_ratio = ({$noise_plot_chk1}.onoise_spectrum[10]/en_ideal)^2 * r_ideal/r_rppd
let noise_rhigh_ratio = ({$noise_plot_chk2}.onoise_spectrum[10]/en_ideal)^2 * r_ideal/r_rhigh
echo "noise: rppd $&r_rppd Ohm, rhigh $&r_rhigh Ohm, ideal $&r_ideal Ohm at 10 nA"
echo "noise_temp_k = $&noise_temp_k"
echo "noise_rppd_ratio = $&noise_rppd_ratio"
echo "noise_rhigh_ratio = $&noise_rhigh_ratio"

* A resistor that makes no noise would leave the driver's figure low. The
* ideal resistor must show the temperature of a corner, from -40 to 125 C.
set noise_fail = 1
if abs(noise_rppd_ratio - 1) < 0.05 and abs(noise_rhigh_ratio - 1) < 0.05
  if noise_temp_k > 233 and noise_temp_k < 398
    set noise_fail = 0
  end
end
if $noise_fail = 1
  echo "ERROR noise: a kit resistor does not make its thermal noise in .noise"
  quit 1
end

* current into the load
setplot $noise_plot_iout
let in_pa = onoise_spectrum/1k*1e12
let noise_1k_pa_noise = in_pa[0]
let noise_10k_pa_noise = in_pa[10]
let noise_100k_pa_noise = in_pa[20]
let noise_1meg_pa_noise = in_pa[30]
let noise_10k_loaded_pa_noise = sqrt(noise_10k_pa_noise^2 + 4*boltz*{$noise_op}.noise_temp_k/1k*1e24)

* A NaN fails every comparison, so the check passes only on a good value.
set noise_fail = 1
if noise_1k_pa_noise > 0 and noise_10k_pa_noise > 0 and noise_100k_pa_noise > 0 and noise_1meg_pa_noise > 0
  set noise_fail = 0
end
if $noise_fail = 1
  echo "ERROR noise: the current noise at IOUT is not a positive number"
  quit 1
end
echo "noise_1k_pa_noise = $&noise_1k_pa_noise"
echo "noise_10k_pa_noise = $&noise_10k_pa_noise"
echo "noise_100k_pa_noise = $&noise_100k_pa_noise"
echo "noise_1meg_pa_noise = $&noise_1meg_pa_noise"

* the same with the load's own thermal noise added
echo "noise_10k_loaded_pa_noise = $&noise_10k_loaded_pa_noise"
.endc
.end
