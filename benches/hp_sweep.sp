hp_sweep: caystack core in HP, input power stepped from -45 dBm, for gain, P1dB, PAE and harmonics

.include leaf_cells.spice
.include core_harness.spice
.include rf_ports.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5

* input power steps from 10 ns: four small-signal steps of 20 ns, then steps of 40 ns
* A small-signal step settles for 6 ns and a larger one for 25 ns, and each is measured over the
* next 12 cycles. Near P1dB the output still creeps up by about 0.04 dB within a step, so the
* larger steps keep their length, on which P1dB depends.
venvelope envelope 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-45)} 30n {open_amplitude(-45)}
+ 31n {open_amplitude(-40)} 50n {open_amplitude(-40)}
+ 51n {open_amplitude(-30)} 70n {open_amplitude(-30)}
+ 71n {open_amplitude(-25)} 90n {open_amplitude(-25)}
+ 91n {open_amplitude(-20)} 130n {open_amplitude(-20)}
+ 131n {open_amplitude(-17)} 170n {open_amplitude(-17)}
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
+ 611n {open_amplitude(-4)} 650n {open_amplitude(-4)} )

* solver
* Device bypass skips a transistor whose voltages have not moved. It runs with half the usual
* reltol and twice the trtol, so that it errs less and the time steps stay as they were. Steps of
* 40 ps read the gain 0.04 dB above steps of 25 ps (hp_sweep, tt).
.option klu bypass=1 reltol=5e-4 trtol=14

.control
set num_threads=1
save v(RFOUT) v(xcore.main_d) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 40p 650n 0 40p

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
  let start = 1e-08 + step*2e-08 + 6e-09
  if step > 3
    let start = 9e-08 + (step - 4)*4e-08 + 25e-9
  end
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
