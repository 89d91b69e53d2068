lp_sweep: caystack core in LP, input power stepped from -30 dBm, for gain, P1dB and PAE

.include leaf_cells.spice
.include core_harness.spice
.include rf_ports.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=0 lp_mode=1 vthn=0.5

* input power steps, 26 carrier cycles each from 0
* Each step settles for 15 ns and is measured over the next 12 cycles. The L-C-L-C network rings
* for about 13 ns after a step, and later the output drifts by less than 0.001 dB a nanosecond.
* Every step starts at the same phase of the carrier, because what is left of the ringing reads
* differently at each phase. Steps of 28.5 ns moved single rows by up to 0.08 dB and P1dB by
* 0.24 dB (lp_sweep, tt).
venvelope envelope 0 pwl(
+ 0 0 1n {open_amplitude(-30)} 28.8889n {open_amplitude(-30)}
+ 29.8889n {open_amplitude(-25)} 57.7778n {open_amplitude(-25)}
+ 58.7778n {open_amplitude(-20)} 86.6667n {open_amplitude(-20)}
+ 87.6667n {open_amplitude(-16)} 115.5556n {open_amplitude(-16)}
+ 116.5556n {open_amplitude(-13)} 144.4444n {open_amplitude(-13)}
+ 145.4444n {open_amplitude(-10)} 173.3333n {open_amplitude(-10)}
+ 174.3333n {open_amplitude(-8)} 202.2222n {open_amplitude(-8)}
+ 203.2222n {open_amplitude(-6)} 231.1111n {open_amplitude(-6)}
+ 232.1111n {open_amplitude(-5)} 260n {open_amplitude(-5)}
+ 261n {open_amplitude(-4)} 288.8889n {open_amplitude(-4)}
+ 289.8889n {open_amplitude(-3)} 317.7778n {open_amplitude(-3)}
+ 318.7778n {open_amplitude(-2)} 346.6667n {open_amplitude(-2)}
+ 347.6667n {open_amplitude(-1)} 375.5556n {open_amplitude(-1)}
+ 376.5556n {open_amplitude(0)} 404.4444n {open_amplitude(0)}
+ 405.4444n {open_amplitude(1)} 433.3333n {open_amplitude(1)}
+ 434.3333n {open_amplitude(2)} 462.2222n {open_amplitude(2)}
+ 463.2222n {open_amplitude(3)} 491.1111n {open_amplitude(3)}
+ 492.1111n {open_amplitude(4)} 520n {open_amplitude(4)} )

* solver
* Steps of 30 ps read the gain 0.02 dB below steps of 25 ps, and steps of 35 ps read it another
* 0.01 dB lower and P1dB 0.02 dB higher (lp_sweep, tt). Device bypass moved P1dB by 0.04 dB here,
* so this deck runs without it.
.option klu

.control
set num_threads=1
save v(RFOUT) v(xcore.xbyp.byp_d) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 35p 520n 0 35p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)

echo "# pin_dbm pout_dbm pdc_w drain_swing_v" > sweep.txt
let step = 0
foreach pin -30 -25 -20 -16 -13 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4
  let start = step*26/900e6 + 15e-9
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
