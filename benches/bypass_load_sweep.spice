* caystack bypass_load: HP sweep through P1dB, the part common to both runs

.param hp_mode=1 lp_mode=0 vthn=0.5

* input power steps from 10 ns: two small-signal steps of 20 ns, then 1 dB steps of 40 ns
* through P1dB at every corner
* A small-signal step settles for 6 ns and a larger one for 25 ns, as in hp_sweep, and each is
* measured over the next 12 cycles.
venvelope envelope 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-45)} 30n {open_amplitude(-45)}
+ 31n {open_amplitude(-40)} 50n {open_amplitude(-40)}
+ 51n {open_amplitude(-18)} 90n {open_amplitude(-18)}
+ 91n {open_amplitude(-17)} 130n {open_amplitude(-17)}
+ 131n {open_amplitude(-16)} 170n {open_amplitude(-16)}
+ 171n {open_amplitude(-15)} 210n {open_amplitude(-15)}
+ 211n {open_amplitude(-14)} 250n {open_amplitude(-14)}
+ 251n {open_amplitude(-13)} 290n {open_amplitude(-13)}
+ 291n {open_amplitude(-12)} 330n {open_amplitude(-12)}
+ 331n {open_amplitude(-11)} 370n {open_amplitude(-11)}
+ 371n {open_amplitude(-10)} 410n {open_amplitude(-10)}
+ 411n {open_amplitude(-9)} 450n {open_amplitude(-9)}
+ 451n {open_amplitude(-8)} 490n {open_amplitude(-8)}
+ 491n {open_amplitude(-7)} 530n {open_amplitude(-7)}
+ 531n {open_amplitude(-6)} 570n {open_amplitude(-6)}
+ 571n {open_amplitude(-5)} 610n {open_amplitude(-5)}
+ 611n {open_amplitude(-4)} 650n {open_amplitude(-4)}
+ 651n {open_amplitude(-3)} 690n {open_amplitude(-3)} )

* solver, as in hp_sweep
.option klu bypass=1 reltol=5e-4 trtol=14

.control
set num_threads=1
save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 40p 690n 0 40p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)

echo "# pin_dbm pout_dbm pdc_w" > sweep.txt
let step = 0
foreach pin -45 -40 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3
  let start = 1e-08 + step*2e-08 + 6e-09
  if step > 1
    let start = 5e-08 + (step - 2)*4e-08 + 25e-9
  end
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
