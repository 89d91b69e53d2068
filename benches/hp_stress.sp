hp_stress: caystack core in HP beyond P1dB and 14 dBm output, and in LP through its P1dB, peak device voltages

.include leaf_cells.spice
.include core_harness.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5

* RF ports
* hp_mode and lp_mode pick the envelope, so one deck runs both modes.
.func open_amplitude(dbm) {2*sqrt(0.1*10**(dbm/10))}
brf rf_source 0 v = (hp_mode*v(envelope) + lp_mode*v(envelope_lp))*sin(6.283185307*900e6*time)
rrf rf_source RFIN 50
rload RFOUT 0 50

* HP and LP steps from 10 ns
* HP P1dB drive lies between -8.2 dBm at ss_cold and -4.2 dBm at ff_hot, and LP P1dB drive between
* -15 dBm at ff_cold and -9.6 dBm at ss_cold (hp_stress runs). HP has two small-signal steps of
* 20 ns and then 1 dB steps of 40 ns from -10 to -3 dBm, timed as in hp_sweep. After the jump from
* -25 dBm the -10, -9 and -8 dBm steps read 0.1, 0.04 and 0.01 dB low (hp_stress, tt), so the steps
* start three below the P1dB of tt and the fast corners. At ss_cold, where no row reads this bench,
* P1dB falls on the second and third steps and reads 0.07 dB lower than with steps from -18 dBm
* (hp_stress, ss_cold).
* LP has two small-signal steps of 30 ns with 15 ns of settling, as in lp_sweep, and then steps of
* 40 ns to -8 dBm. LP P1dB lies between the -15 and -10 dBm steps, or the -10 and -8 dBm steps at
* ss_cold, where steps of 30 ns moved it by 0.04 dB (hp_stress, tt), so those steps keep 40 ns.
* Each envelope is delayed past the end of the other mode's run, because the corners of every
* source are breakpoints of every run.
venvelope envelope 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-30)} 30n {open_amplitude(-30)}
+ 31n {open_amplitude(-25)} 50n {open_amplitude(-25)}
+ 51n {open_amplitude(-10)} 90n {open_amplitude(-10)}
+ 91n {open_amplitude(-9)} 130n {open_amplitude(-9)}
+ 131n {open_amplitude(-8)} 170n {open_amplitude(-8)}
+ 171n {open_amplitude(-7)} 210n {open_amplitude(-7)}
+ 211n {open_amplitude(-6)} 250n {open_amplitude(-6)}
+ 251n {open_amplitude(-5)} 290n {open_amplitude(-5)}
+ 291n {open_amplitude(-4)} 330n {open_amplitude(-4)}
+ 331n {open_amplitude(-3)} 370n {open_amplitude(-3)} ) td={(1-hp_mode)*1u}
venvelope_lp envelope_lp 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-30)} 40n {open_amplitude(-30)}
+ 41n {open_amplitude(-25)} 70n {open_amplitude(-25)}
+ 71n {open_amplitude(-15)} 110n {open_amplitude(-15)}
+ 111n {open_amplitude(-10)} 150n {open_amplitude(-10)}
+ 151n {open_amplitude(-8)} 190n {open_amplitude(-8)} ) td={(1-lp_mode)*1u}

* solver
* The HP run has device bypass as in hp_sweep, and the LP run none and steps of 30 ps, as in
* lp_sweep.
.option klu bypass=1 reltol=5e-4 trtol=14

.control
set num_threads=1
save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl) v(RFIN) v(xcore.drv_out) v(xcore.hp_in) v(xcore.lp_in) v(xcore.main_d) v(xcore.xbyp.byp_d) v(xcore.xbyp.xlp.b1) v(xcore.xbyp.xlp.gs11) v(xcore.xbyp.xlp.gs12) v(xcore.xbyp.xlp.gs13) v(xcore.xbyp.xlp.gs21) v(xcore.xbyp.xlp.gs22) v(xcore.xbyp.xlp.sa0) v(xcore.xbyp.xlp.sa1) v(xcore.xbyp.xlp.sa2) v(xcore.xbyp.xlp.sa3) v(xcore.xbyp.xlp.sb0) v(xcore.xbyp.xlp.sb1) v(xcore.xbyp.xlp.sb2) v(xcore.xdrv.d1) v(xcore.xmain.d1) v(xcore.xmain.d2) v(xcore.xspdt.gph) v(xcore.xspdt.gpl) v(xcore.xspdt.gsh) v(xcore.xspdt.gsl)
define larger(a, b) (a + b + abs(a - b))/2

* HP run, then LP run
tran 40p 370n 0 40p
set hp_plot = $curplot
alterparam hp_mode=0
alterparam lp_mode=1
reset
* The .option line above holds for every run, so the LP run sets the usual values back.
option bypass=0 reltol=1e-3 trtol=7
tran 30p 190n 0 30p
set lp_plot = $curplot

* the same waveforms in each run
foreach run $hp_plot $lp_plot
  setplot $run

  * 900 MHz component at RFOUT, over 12 whole cycles of each step
  let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
  let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
  let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))

  * largest |Vds| of the RF transistors
  let rf_vds_all = abs(v(xcore.xmain.d1))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xmain.d2)-v(xcore.xmain.d1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.main_d)-v(xcore.xmain.d2)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xdrv.d1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.drv_out)-v(xcore.xdrv.d1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(RFIN)-v(xcore.hp_in)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.hp_in)))
  let rf_vds_all = larger(rf_vds_all, abs(v(RFIN)-v(xcore.lp_in)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.lp_in)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.b1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.byp_d)-v(xcore.xbyp.xlp.b1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sa0)-v(xcore.xbyp.xlp.sa1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sa1)-v(xcore.xbyp.xlp.sa2)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sa2)-v(xcore.xbyp.xlp.sa3)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sb0)-v(xcore.xbyp.xlp.sb1)))
  let rf_vds_all = larger(rf_vds_all, abs(v(xcore.xbyp.xlp.sb1)-v(xcore.xbyp.xlp.sb2)))

  * largest |Vds| of every transistor
  * Every other transistor sits between VDDL and VSS, so VDDL bounds its Vds.
  let vds_all = larger(rf_vds_all, v(VDDL))

  * largest |Vgs| or |Vgd| of every switch transistor
  let vgs_all = abs(v(xcore.xbyp.xlp.gs11)-v(xcore.xbyp.xlp.sa0))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs11)-v(xcore.xbyp.xlp.sa1)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs12)-v(xcore.xbyp.xlp.sa1)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs12)-v(xcore.xbyp.xlp.sa2)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs13)-v(xcore.xbyp.xlp.sa2)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs13)-v(xcore.xbyp.xlp.sa3)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs21)-v(xcore.xbyp.xlp.sb0)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs21)-v(xcore.xbyp.xlp.sb1)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs22)-v(xcore.xbyp.xlp.sb1)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xbyp.xlp.gs22)-v(xcore.xbyp.xlp.sb2)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gsh)-v(RFIN)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gsh)-v(xcore.hp_in)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gph)-v(xcore.hp_in)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gph)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gsl)-v(RFIN)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gsl)-v(xcore.lp_in)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gpl)-v(xcore.lp_in)))
  let vgs_all = larger(vgs_all, abs(v(xcore.xspdt.gpl)))
end

* HP steps, with the main drain swing
setplot $hp_plot
echo "# pin_dbm pout_dbm pdc_w vds_peak_v rf_vds_peak_v drain_swing_v switch_vgs_peak_v" > hp_stress.txt
let step = 0
foreach pin -30 -25 -10 -9 -8 -7 -6 -5 -4 -3
  let start = 1e-08 + step*2e-08 + 6e-09
  if step > 1
    let start = 5e-08 + (step - 2)*4e-08 + 25e-9
  end
  let stop = start + 12/900e6
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  meas tran vds_peak max vds_all from=$&start to=$&stop
  meas tran rf_vds_peak max rf_vds_all from=$&start to=$&stop
  meas tran vgs_peak max vgs_all from=$&start to=$&stop
  meas tran drain_high max v(xcore.main_d) from=$&start to=$&stop
  meas tran drain_low min v(xcore.main_d) from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  let gain = pout_dbm - ($pin)
  if step = 0
    let small_signal = gain
  end

  * A P1dB below the first large step would be interpolated from the small-signal steps without an
  * error, so a line that sweep.py rejects goes into the file.
  if step = 2
    if gain <= small_signal - 1
      echo "HP P1dB lies below the first large step" >> hp_stress.txt
    end
  end

  let swing = (drain_high - drain_low)/2
  echo "$pin $&pout_dbm $&pdc_w $&vds_peak $&rf_vds_peak $&swing $&vgs_peak" >> hp_stress.txt
  let step = step + 1
end

* LP steps
setplot $lp_plot
echo "# pin_dbm pout_dbm pdc_w vds_peak_v rf_vds_peak_v switch_vgs_peak_v" > lp_stress.txt
let step = 0
foreach pin -30 -25 -15 -10 -8
  let start = 1e-08 + step*3e-08 + 15e-9
  if step > 1
    let start = 7e-08 + (step - 2)*4e-08 + 25e-9
  end
  let stop = start + 12/900e6
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  meas tran vds_peak max vds_all from=$&start to=$&stop
  meas tran rf_vds_peak max rf_vds_all from=$&start to=$&stop
  meas tran vgs_peak max vgs_all from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  echo "$pin $&pout_dbm $&pdc_w $&vds_peak $&rf_vds_peak $&vgs_peak" >> lp_stress.txt
  let step = step + 1
end
.endc

.end
