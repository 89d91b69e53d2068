hp_stress: caystack core at its HP P1dB drive and its LP P1dB drive, peak device voltages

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

* HP and LP steps through each mode's P1dB, 40 ns each from 50 ns
venvelope envelope 0 pwl(
+ 0 0 50n 0 51n {open_amplitude(-30)} 90n {open_amplitude(-30)}
+ 91n {open_amplitude(-25)} 130n {open_amplitude(-25)} 131n {open_amplitude(-18)} 170n {open_amplitude(-18)}
+ 171n {open_amplitude(-15)} 210n {open_amplitude(-15)} 211n {open_amplitude(-14)} 250n {open_amplitude(-14)}
+ 251n {open_amplitude(-13)} 290n {open_amplitude(-13)} 291n {open_amplitude(-12)} 330n {open_amplitude(-12)}
+ 331n {open_amplitude(-11)} 370n {open_amplitude(-11)} 371n {open_amplitude(-10)} 410n {open_amplitude(-10)}
+ 411n {open_amplitude(-9)} 450n {open_amplitude(-9)} 451n {open_amplitude(-8)} 490n {open_amplitude(-8)}
+ 491n {open_amplitude(-7)} 530n {open_amplitude(-7)} 531n {open_amplitude(-6)} 570n {open_amplitude(-6)} )
venvelope_lp envelope_lp 0 pwl(
+ 0 0 50n 0 51n {open_amplitude(-30)} 90n {open_amplitude(-30)}
+ 91n {open_amplitude(-25)} 130n {open_amplitude(-25)} 131n {open_amplitude(-15)} 170n {open_amplitude(-15)}
+ 171n {open_amplitude(-10)} 210n {open_amplitude(-10)} 211n {open_amplitude(-8)} 250n {open_amplitude(-8)}
+ 251n {open_amplitude(-6)} 290n {open_amplitude(-6)} 291n {open_amplitude(-5)} 330n {open_amplitude(-5)}
+ 331n {open_amplitude(-4)} 370n {open_amplitude(-4)} 371n {open_amplitude(-3)} 410n {open_amplitude(-3)}
+ 411n {open_amplitude(-2)} 450n {open_amplitude(-2)} 451n {open_amplitude(-1)} 490n {open_amplitude(-1)}
+ 491n {open_amplitude(0)} 530n {open_amplitude(0)} 531n {open_amplitude(1)} 570n {open_amplitude(1)}
+ 571n {open_amplitude(2)} 610n {open_amplitude(2)} )

.control
save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl) v(RFIN) v(xcore.drv_out) v(xcore.hp_in) v(xcore.lp_in) v(xcore.main_d) v(xcore.xbyp.byp_d) v(xcore.xbyp.xlp.b1) v(xcore.xbyp.xlp.gs11) v(xcore.xbyp.xlp.gs12) v(xcore.xbyp.xlp.gs13) v(xcore.xbyp.xlp.gs21) v(xcore.xbyp.xlp.gs22) v(xcore.xbyp.xlp.sa0) v(xcore.xbyp.xlp.sa1) v(xcore.xbyp.xlp.sa2) v(xcore.xbyp.xlp.sa3) v(xcore.xbyp.xlp.sb0) v(xcore.xbyp.xlp.sb1) v(xcore.xbyp.xlp.sb2) v(xcore.xdrv.d1) v(xcore.xmain.d1) v(xcore.xmain.d2) v(xcore.xspdt.gph) v(xcore.xspdt.gpl) v(xcore.xspdt.gsh) v(xcore.xspdt.gsl)
tran 25p 570n 0 25p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
* largest |Vds| of every RF transistor, as one waveform
* Every other transistor sits between VDDL and VSS, so VDDL bounds its Vds.
let vds_all = v(VDDL)
let vds_one = abs(v(xcore.xmain.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xmain.d2)-v(xcore.xmain.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.main_d)-v(xcore.xmain.d2))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xdrv.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.drv_out)-v(xcore.xdrv.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(RFIN)-v(xcore.hp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.hp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(RFIN)-v(xcore.lp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.lp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.b1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.byp_d)-v(xcore.xbyp.xlp.b1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sa0)-v(xcore.xbyp.xlp.sa1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sa1)-v(xcore.xbyp.xlp.sa2))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sa2)-v(xcore.xbyp.xlp.sa3))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sb0)-v(xcore.xbyp.xlp.sb1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sb1)-v(xcore.xbyp.xlp.sb2))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2

* largest |Vgs| or |Vgd| of every switch transistor
let vgs_all = 0*v(VDDL)
let vgs_one = abs(v(xcore.xbyp.xlp.gs11)-v(xcore.xbyp.xlp.sa0))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs11)-v(xcore.xbyp.xlp.sa1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs12)-v(xcore.xbyp.xlp.sa1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs12)-v(xcore.xbyp.xlp.sa2))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs13)-v(xcore.xbyp.xlp.sa2))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs13)-v(xcore.xbyp.xlp.sa3))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs21)-v(xcore.xbyp.xlp.sb0))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs21)-v(xcore.xbyp.xlp.sb1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs22)-v(xcore.xbyp.xlp.sb1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs22)-v(xcore.xbyp.xlp.sb2))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsh)-v(RFIN))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsh)-v(xcore.hp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gph)-v(xcore.hp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gph))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsl)-v(RFIN))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsl)-v(xcore.lp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gpl)-v(xcore.lp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gpl))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
echo "# pin_dbm pout_dbm pdc_w vds_peak_v switch_vgs_peak_v" > hp_stress.txt
let step = 0
foreach pin -30 -25 -18 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6
  let start = 5e-08 + step*4e-08 + 25e-9
  let stop = start + 12/900e6
  let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  meas tran vds_peak max vds_all from=$&start to=$&stop
  meas tran vgs_peak max vgs_all from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  echo "$pin $&pout_dbm $&pdc_w $&vds_peak $&vgs_peak" >> hp_stress.txt
  let step = step + 1
end

* LP run
alterparam hp_mode=0
alterparam lp_mode=1
reset
tran 25p 610n 0 25p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
* largest |Vds| of every RF transistor, as one waveform
* Every other transistor sits between VDDL and VSS, so VDDL bounds its Vds.
let vds_all = v(VDDL)
let vds_one = abs(v(xcore.xmain.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xmain.d2)-v(xcore.xmain.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.main_d)-v(xcore.xmain.d2))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xdrv.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.drv_out)-v(xcore.xdrv.d1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(RFIN)-v(xcore.hp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.hp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(RFIN)-v(xcore.lp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.lp_in))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.b1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.byp_d)-v(xcore.xbyp.xlp.b1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sa0)-v(xcore.xbyp.xlp.sa1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sa1)-v(xcore.xbyp.xlp.sa2))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sa2)-v(xcore.xbyp.xlp.sa3))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sb0)-v(xcore.xbyp.xlp.sb1))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2
let vds_one = abs(v(xcore.xbyp.xlp.sb1)-v(xcore.xbyp.xlp.sb2))
let vds_all = (vds_all + vds_one + abs(vds_all - vds_one))/2

* largest |Vgs| or |Vgd| of every switch transistor
let vgs_all = 0*v(VDDL)
let vgs_one = abs(v(xcore.xbyp.xlp.gs11)-v(xcore.xbyp.xlp.sa0))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs11)-v(xcore.xbyp.xlp.sa1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs12)-v(xcore.xbyp.xlp.sa1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs12)-v(xcore.xbyp.xlp.sa2))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs13)-v(xcore.xbyp.xlp.sa2))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs13)-v(xcore.xbyp.xlp.sa3))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs21)-v(xcore.xbyp.xlp.sb0))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs21)-v(xcore.xbyp.xlp.sb1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs22)-v(xcore.xbyp.xlp.sb1))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xbyp.xlp.gs22)-v(xcore.xbyp.xlp.sb2))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsh)-v(RFIN))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsh)-v(xcore.hp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gph)-v(xcore.hp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gph))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsl)-v(RFIN))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gsl)-v(xcore.lp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gpl)-v(xcore.lp_in))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
let vgs_one = abs(v(xcore.xspdt.gpl))
let vgs_all = (vgs_all + vgs_one + abs(vgs_all - vgs_one))/2
echo "# pin_dbm pout_dbm pdc_w vds_peak_v switch_vgs_peak_v" > lp_stress.txt
let step = 0
foreach pin -30 -25 -15 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2
  let start = 5e-08 + step*4e-08 + 25e-9
  let stop = start + 12/900e6
  let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  meas tran vds_peak max vds_all from=$&start to=$&stop
  meas tran vgs_peak max vgs_all from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  echo "$pin $&pout_dbm $&pdc_w $&vds_peak $&vgs_peak" >> lp_stress.txt
  let step = step + 1
end
.endc

.end
