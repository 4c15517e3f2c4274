loop: X-node loop gain by double injection at SENSE
* ----------------------------------------------------------------------------
* loop.sp   Phase margin of the X-node loop
* ----------------------------------------------------------------------------
.include benches/loop_top.sp
.include benches/harness.sp
.param ramp0=1 tramp=10u ttrim=10n vin_dc=0

vss    avss 0 0
* VIN held at VREF or at either peak of the sine
vsig   vin_s 0 dc {vdd/2+vin_dc}
rsig   vin_s vin 1k
rload  iout ret 5k
cload  iout ret 100p

* loop opened at the OTA's INN
vtian  tian_x sense dc 0 ac 0
itian  0 tian_x dc 0 ac 0

* trim pins as the code sets them
.csparam trim_set4={vdd*bit4} trim_set3={vdd*bit3} trim_set2={vdd*bit2} trim_set1={vdd*bit1} trim_set0={vdd*bit0}

* Each ac also writes its operating point as a plot of its own (op1, op2),
* where the trim pins are checked, so the bench runs no op of its own.
.option keepopinfo

.control
source benches/tian.ctl

* trim pins at both operating points
* A failed operating point falls back to a transient one, which could leave
* the pins at their start. An if whose expression fails takes its else
* branch, so trim_ok is only ever raised.
set trim_plots = ( )

* The operating-point plots are those whose names sort between op and oq.
foreach trim_plot $plots
  strcmp trim_after "$trim_plot" "op"
  strcmp trim_before "$trim_plot" "oq"
  if $trim_after gt 0
    if $trim_before lt 0
      setplot $trim_plot
      let trim_err = abs(v(trim4) - trim_set4) + abs(v(trim3) - trim_set3) + abs(v(trim2) - trim_set2)
      let trim_err = trim_err + abs(v(trim1) - trim_set1) + abs(v(trim0) - trim_set0)
      let trim_ok = 0
      if trim_err < 0.1
        let trim_ok = 1
      end
      if trim_ok = 0
        echo "ERROR loop: the trim pins do not hold the code at the operating point of $trim_plot"
        quit 1
      end
      set trim_plots = ( $trim_plots $trim_plot )
    end
  end
end
if $#trim_plots < 2
  echo "ERROR loop: the operating points of the two injections were not written"
  quit 1
end
.endc
.end
