* caystack bypass_load: HP sweep through P1dB, the part common to both runs

.param hp_mode=1 lp_mode=0 vthn=0.5

* input power steps from 10 ns: two small-signal steps of 20 ns, then 1 dB steps of 40 ns from -11
* to -3 dBm
* HP P1dB drive lies between -8.2 dBm at ss_cold and -4.1 dBm at ff_hot (bypass_load runs). After
* the jump from -40 dBm the first two large steps read 0.1 and 0.04 dB low (bypass_load, tt), so
* they come before the lowest P1dB.
* A small-signal step settles for 6 ns and a larger one for 25 ns, as in hp_sweep, and each is
* measured over the next 12 cycles.
venvelope envelope 0 pwl(
+ 0 0 10n 0 11n {open_amplitude(-45)} 30n {open_amplitude(-45)}
+ 31n {open_amplitude(-40)} 50n {open_amplitude(-40)}
+ 51n {open_amplitude(-11)} 90n {open_amplitude(-11)}
+ 91n {open_amplitude(-10)} 130n {open_amplitude(-10)}
+ 131n {open_amplitude(-9)} 170n {open_amplitude(-9)}
+ 171n {open_amplitude(-8)} 210n {open_amplitude(-8)}
+ 211n {open_amplitude(-7)} 250n {open_amplitude(-7)}
+ 251n {open_amplitude(-6)} 290n {open_amplitude(-6)}
+ 291n {open_amplitude(-5)} 330n {open_amplitude(-5)}
+ 331n {open_amplitude(-4)} 370n {open_amplitude(-4)}
+ 371n {open_amplitude(-3)} 410n {open_amplitude(-3)} )

* solver, as in hp_sweep
.option klu bypass=1 reltol=5e-4 trtol=14

.control
set num_threads=1
save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)
tran 40p 410n 0 40p

* 900 MHz component at RFOUT, over 12 whole cycles of each step
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)

echo "# pin_dbm pout_dbm pdc_w" > sweep.txt
let step = 0
foreach pin -45 -40 -11 -10 -9 -8 -7 -6 -5 -4 -3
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
  let gain = pout_dbm - ($pin)
  if step = 0
    let small_signal = gain
  end

  * A P1dB below the first large step would be interpolated from the small-signal steps without an
  * error, so a line that sweep.py rejects goes into the file.
  if step = 2
    if gain <= small_signal - 1
      echo "HP P1dB lies below the first large step" >> sweep.txt
    end
  end

  echo "$pin $&pout_dbm $&pdc_w" >> sweep.txt
  let step = step + 1
end
.endc
