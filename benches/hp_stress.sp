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
* HP reaches 0 dBm in, 4 dB past its P1dB drive at ff_hot and 5 dB past it at ff_cold, where P1dB
* read 18.6 dBm, so that a higher fast-corner P1dB is still crossed. LP reaches -2 dBm, 9 dB past
* its P1dB drive at tt (hp_stress runs). HP has two small-signal steps of 20 ns and then steps of
* 40 ns, timed as in hp_sweep. LP keeps its steps of 40 ns at 25 ps, because its P1dB lies between
* the -15 and -10 dBm steps, where steps of 30 ns moved it by 0.04 dB and steps of 30 ns at 30 ps
* by 0.08 dB (hp_stress, tt).
venvelope envelope 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-30)} 30n {open_amplitude(-30)}
+ 31n {open_amplitude(-25)} 50n {open_amplitude(-25)}
+ 51n {open_amplitude(-18)} 90n {open_amplitude(-18)}
+ 91n {open_amplitude(-15)} 130n {open_amplitude(-15)}
+ 131n {open_amplitude(-13)} 170n {open_amplitude(-13)}
+ 171n {open_amplitude(-12)} 210n {open_amplitude(-12)}
+ 211n {open_amplitude(-11)} 250n {open_amplitude(-11)}
+ 251n {open_amplitude(-10)} 290n {open_amplitude(-10)}
+ 291n {open_amplitude(-9)} 330n {open_amplitude(-9)}
+ 331n {open_amplitude(-8)} 370n {open_amplitude(-8)}
+ 371n {open_amplitude(-7)} 410n {open_amplitude(-7)}
+ 411n {open_amplitude(-6)} 450n {open_amplitude(-6)}
+ 451n {open_amplitude(-5)} 490n {open_amplitude(-5)}
+ 491n {open_amplitude(-4)} 530n {open_amplitude(-4)}
+ 531n {open_amplitude(-3)} 570n {open_amplitude(-3)}
+ 571n {open_amplitude(-2)} 610n {open_amplitude(-2)}
+ 611n {open_amplitude(-1)} 650n {open_amplitude(-1)}
+ 651n {open_amplitude(0)} 690n {open_amplitude(0)} )
venvelope_lp envelope_lp 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-30)} 50n {open_amplitude(-30)}
+ 51n {open_amplitude(-25)} 90n {open_amplitude(-25)}
+ 91n {open_amplitude(-15)} 130n {open_amplitude(-15)}
+ 131n {open_amplitude(-10)} 170n {open_amplitude(-10)}
+ 171n {open_amplitude(-8)} 210n {open_amplitude(-8)}
+ 211n {open_amplitude(-6)} 250n {open_amplitude(-6)}
+ 251n {open_amplitude(-5)} 290n {open_amplitude(-5)}
+ 291n {open_amplitude(-4)} 330n {open_amplitude(-4)}
+ 331n {open_amplitude(-3)} 370n {open_amplitude(-3)}
+ 371n {open_amplitude(-2)} 410n {open_amplitude(-2)} )

* solver
* The HP run has device bypass as in hp_sweep, and the LP run none, as in lp_sweep.
.option klu bypass=1 reltol=5e-4 trtol=14

.control
set num_threads=1
save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl) v(RFIN) v(xcore.drv_out) v(xcore.hp_in) v(xcore.lp_in) v(xcore.main_d) v(xcore.xbyp.byp_d) v(xcore.xbyp.xlp.b1) v(xcore.xbyp.xlp.gs11) v(xcore.xbyp.xlp.gs12) v(xcore.xbyp.xlp.gs13) v(xcore.xbyp.xlp.gs21) v(xcore.xbyp.xlp.gs22) v(xcore.xbyp.xlp.sa0) v(xcore.xbyp.xlp.sa1) v(xcore.xbyp.xlp.sa2) v(xcore.xbyp.xlp.sa3) v(xcore.xbyp.xlp.sb0) v(xcore.xbyp.xlp.sb1) v(xcore.xbyp.xlp.sb2) v(xcore.xdrv.d1) v(xcore.xmain.d1) v(xcore.xmain.d2) v(xcore.xspdt.gph) v(xcore.xspdt.gpl) v(xcore.xspdt.gsh) v(xcore.xspdt.gsl)
define larger(a, b) (a + b + abs(a - b))/2

* HP run, then LP run
tran 40p 690n 0 40p
set hp_plot = $curplot
alterparam hp_mode=0
alterparam lp_mode=1
reset
* The .option line above holds for every run, so the LP run sets the usual values back.
option bypass=0 reltol=1e-3 trtol=7
tran 25p 410n 0 25p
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
foreach pin -30 -25 -18 -15 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0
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
  let swing = (drain_high - drain_low)/2
  echo "$pin $&pout_dbm $&pdc_w $&vds_peak $&rf_vds_peak $&swing $&vgs_peak" >> hp_stress.txt
  let step = step + 1
end

* LP steps
setplot $lp_plot
echo "# pin_dbm pout_dbm pdc_w vds_peak_v rf_vds_peak_v switch_vgs_peak_v" > lp_stress.txt
let step = 0
foreach pin -30 -25 -15 -10 -8 -6 -5 -4 -3 -2
  let start = 1e-08 + step*4e-08 + 25e-9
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
