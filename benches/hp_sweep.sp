hp_sweep: caystack core in HP, input power stepped from -45 dBm, for gain, P1dB, PAE and harmonics

.include leaf_cells.spice
.include core_harness.spice
.include rf_ports.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5

* input power steps, 40 ns each from 50 ns
* Each step settles for 25 ns and is measured over the next 12 cycles.
venvelope envelope 0 pwl(
+ 0 0 50n 0 51n {open_amplitude(-45)} 90n {open_amplitude(-45)}
+ 91n {open_amplitude(-40)} 130n {open_amplitude(-40)} 131n {open_amplitude(-30)} 170n {open_amplitude(-30)}
+ 171n {open_amplitude(-25)} 210n {open_amplitude(-25)} 211n {open_amplitude(-20)} 250n {open_amplitude(-20)}
+ 251n {open_amplitude(-17)} 290n {open_amplitude(-17)} 291n {open_amplitude(-15)} 330n {open_amplitude(-15)}
+ 331n {open_amplitude(-14)} 370n {open_amplitude(-14)} 371n {open_amplitude(-13)} 410n {open_amplitude(-13)}
+ 411n {open_amplitude(-12)} 450n {open_amplitude(-12)} 451n {open_amplitude(-11)} 490n {open_amplitude(-11)}
+ 491n {open_amplitude(-10)} 530n {open_amplitude(-10)} 531n {open_amplitude(-9)} 570n {open_amplitude(-9)}
+ 571n {open_amplitude(-8)} 610n {open_amplitude(-8)} 611n {open_amplitude(-7)} 650n {open_amplitude(-7)}
+ 651n {open_amplitude(-6)} 690n {open_amplitude(-6)} 691n {open_amplitude(-5)} 730n {open_amplitude(-5)}
+ 731n {open_amplitude(-4)} 770n {open_amplitude(-4)} )

.control
set num_threads=1
save v(RFOUT) v(xcore.main_d) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 25p 770n 0 25p

* 900 MHz component and its second and third harmonics at RFOUT, over 12 whole cycles of each step
* On a linear load the same steps and windows read both harmonics about 60 dB down, the floor of
* this correlation.
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
let second_i = v(RFOUT)*cos(11.30973355e9*time)
let second_q = v(RFOUT)*sin(11.30973355e9*time)
let third_i = v(RFOUT)*cos(16.96460033e9*time)
let third_q = v(RFOUT)*sin(16.96460033e9*time)

echo "# pin_dbm pout_dbm pdc_w drain_swing_v h2_dbc h3_dbc" > sweep.txt
let step = 0
foreach pin -45 -40 -30 -25 -20 -17 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4
  let start = 5e-08 + step*4e-08 + 25e-9
  let stop = start + 12/900e6
  let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran h2_i avg second_i from=$&start to=$&stop
  meas tran h2_q avg second_q from=$&start to=$&stop
  meas tran h3_i avg third_i from=$&start to=$&stop
  meas tran h3_q avg third_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  meas tran drain_high max v(xcore.main_d) from=$&start to=$&stop
  meas tran drain_low min v(xcore.main_d) from=$&start to=$&stop
  let carrier = out_i^2 + out_q^2
  let pout_dbm = 10*log10(2*carrier/50/1e-3)
  let h2_dbc = 10*log10((h2_i^2 + h2_q^2)/carrier)
  let h3_dbc = 10*log10((h3_i^2 + h3_q^2)/carrier)
  let swing = (drain_high - drain_low)/2
  echo "$pin $&pout_dbm $&pdc_w $&swing $&h2_dbc $&h3_dbc" >> sweep.txt
  let step = step + 1
end
.endc

.end
