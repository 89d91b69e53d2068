lp_sweep: caystack core in LP, input power stepped from -30 dBm, for gain, P1dB and PAE

.include leaf_cells.spice
.include core_harness.spice
.include rf_ports.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=0 lp_mode=1 vthn=0.5

* input power steps, 30 ns each from 10 ns
* Each step settles for 15 ns and is measured over the next 12 cycles. The L-C-L-C network rings
* for about 13 ns after a step, and later the output drifts by less than 0.001 dB a nanosecond.
venvelope envelope 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-30)} 40n {open_amplitude(-30)}
+ 41n {open_amplitude(-25)} 70n {open_amplitude(-25)}
+ 71n {open_amplitude(-20)} 100n {open_amplitude(-20)}
+ 101n {open_amplitude(-16)} 130n {open_amplitude(-16)}
+ 131n {open_amplitude(-13)} 160n {open_amplitude(-13)}
+ 161n {open_amplitude(-10)} 190n {open_amplitude(-10)}
+ 191n {open_amplitude(-8)} 220n {open_amplitude(-8)}
+ 221n {open_amplitude(-6)} 250n {open_amplitude(-6)}
+ 251n {open_amplitude(-5)} 280n {open_amplitude(-5)}
+ 281n {open_amplitude(-4)} 310n {open_amplitude(-4)}
+ 311n {open_amplitude(-3)} 340n {open_amplitude(-3)}
+ 341n {open_amplitude(-2)} 370n {open_amplitude(-2)}
+ 371n {open_amplitude(-1)} 400n {open_amplitude(-1)}
+ 401n {open_amplitude(0)} 430n {open_amplitude(0)}
+ 431n {open_amplitude(1)} 460n {open_amplitude(1)}
+ 461n {open_amplitude(2)} 490n {open_amplitude(2)}
+ 491n {open_amplitude(3)} 520n {open_amplitude(3)}
+ 521n {open_amplitude(4)} 550n {open_amplitude(4)} )

* solver
* Steps of 30 ps read the gain 0.02 dB below steps of 25 ps (lp_sweep, tt). Device bypass moved
* P1dB by 0.04 dB here, so this deck runs without it.
.option klu

.control
set num_threads=1
save v(RFOUT) v(xcore.xbyp.byp_d) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 30p 550n 0 30p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)

echo "# pin_dbm pout_dbm pdc_w drain_swing_v" > sweep.txt
let step = 0
foreach pin -30 -25 -20 -16 -13 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4
  let start = 1e-08 + step*3e-08 + 15e-9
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
