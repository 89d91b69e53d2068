* caystack bypass_load: HP sweep through P1dB, the part common to both runs

.param hp_mode=1 lp_mode=0 vthn=0.5

* input power steps, 40 ns each from 50 ns
* Two small-signal steps, then 1 dB steps through P1dB at every corner.
venvelope envelope 0 pwl(
+ 0 0 50n 0 51n {open_amplitude(-45)} 90n {open_amplitude(-45)}
+ 91n {open_amplitude(-40)} 130n {open_amplitude(-40)} 131n {open_amplitude(-18)} 170n {open_amplitude(-18)}
+ 171n {open_amplitude(-17)} 210n {open_amplitude(-17)} 211n {open_amplitude(-16)} 250n {open_amplitude(-16)}
+ 251n {open_amplitude(-15)} 290n {open_amplitude(-15)} 291n {open_amplitude(-14)} 330n {open_amplitude(-14)}
+ 331n {open_amplitude(-13)} 370n {open_amplitude(-13)} 371n {open_amplitude(-12)} 410n {open_amplitude(-12)}
+ 411n {open_amplitude(-11)} 450n {open_amplitude(-11)} 451n {open_amplitude(-10)} 490n {open_amplitude(-10)}
+ 491n {open_amplitude(-9)} 530n {open_amplitude(-9)} 531n {open_amplitude(-8)} 570n {open_amplitude(-8)}
+ 571n {open_amplitude(-7)} 610n {open_amplitude(-7)} 611n {open_amplitude(-6)} 650n {open_amplitude(-6)}
+ 651n {open_amplitude(-5)} 690n {open_amplitude(-5)} 691n {open_amplitude(-4)} 730n {open_amplitude(-4)}
+ 731n {open_amplitude(-3)} 770n {open_amplitude(-3)} )

.control
set num_threads=1
save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 25p 770n 0 25p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)

echo "# pin_dbm pout_dbm pdc_w" > sweep.txt
let step = 0
foreach pin -45 -40 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3
  let start = 5e-08 + step*4e-08 + 25e-9
  let stop = start + 12/900e6
  let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  echo "$pin $&pout_dbm $&pdc_w" >> sweep.txt
  let step = step + 1
end
.endc
