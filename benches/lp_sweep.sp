lp_sweep: caystack core in LP, input power stepped from -30 dBm, for gain, P1dB and PAE

.include leaf_cells.spice
.include core_harness.spice
.include rf_ports.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=0 lp_mode=1 vthn=0.5

* input power steps, 40 ns each from 50 ns
* Each step settles for 25 ns and is measured over the next 12 cycles.
venvelope envelope 0 pwl(
+ 0 0 50n 0 51n {open_amplitude(-30)} 90n {open_amplitude(-30)}
+ 91n {open_amplitude(-25)} 130n {open_amplitude(-25)} 131n {open_amplitude(-20)} 170n {open_amplitude(-20)}
+ 171n {open_amplitude(-16)} 210n {open_amplitude(-16)} 211n {open_amplitude(-13)} 250n {open_amplitude(-13)}
+ 251n {open_amplitude(-10)} 290n {open_amplitude(-10)} 291n {open_amplitude(-8)} 330n {open_amplitude(-8)}
+ 331n {open_amplitude(-6)} 370n {open_amplitude(-6)} 371n {open_amplitude(-5)} 410n {open_amplitude(-5)}
+ 411n {open_amplitude(-4)} 450n {open_amplitude(-4)} 451n {open_amplitude(-3)} 490n {open_amplitude(-3)}
+ 491n {open_amplitude(-2)} 530n {open_amplitude(-2)} 531n {open_amplitude(-1)} 570n {open_amplitude(-1)}
+ 571n {open_amplitude(0)} 610n {open_amplitude(0)} 611n {open_amplitude(1)} 650n {open_amplitude(1)}
+ 651n {open_amplitude(2)} 690n {open_amplitude(2)} 691n {open_amplitude(3)} 730n {open_amplitude(3)}
+ 731n {open_amplitude(4)} 770n {open_amplitude(4)} )

.control
set num_threads=1
save v(RFOUT) v(xcore.xbyp.byp_d) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 25p 770n 0 25p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)

echo "# pin_dbm pout_dbm pdc_w drain_swing_v" > sweep.txt
let step = 0
foreach pin -30 -25 -20 -16 -13 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4
  let start = 5e-08 + step*4e-08 + 25e-9
  let stop = start + 12/900e6
  let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))
  meas tran out_i avg carrier_i from=$&start to=$&stop
  meas tran out_q avg carrier_q from=$&start to=$&stop
  meas tran pdc_w avg supply from=$&start to=$&stop
  meas tran drain_high max v(xcore.xbyp.byp_d) from=$&start to=$&stop
  meas tran drain_low min v(xcore.xbyp.byp_d) from=$&start to=$&stop
  let pout_dbm = 10*log10(2*(out_i^2 + out_q^2)/50/1e-3)
  let swing = (drain_high - drain_low)/2
  echo "$pin $&pout_dbm $&pdc_w $&swing" >> sweep.txt
  let step = step + 1
end
.endc

.end
