selftest: pa_chip self-test raised from HP and from OFF, with the tester's -8 dBm tone

.include chip_harness.spice

* requests
* Rising clock edges come at 0.5 ns + k * 50 ns, and every request edge lies midway between two.
* HP from 0.225 us, TEST from HP at 2.025 us, OFF at 6.025 us, TEST from OFF at 7.025 us.
vmode1 mode1_source 0 pwl(0 0 0.225u 0 0.226u {vddl} 6.025u {vddl} 6.026u 0)
vmode0 mode0_source 0 0
vtest test_source 0 pwl(0 0 2.025u 0 2.026u {vddl} 6.025u {vddl} 6.026u 0 7.025u 0 7.026u {vddl})

* tester tone
* The tone is on only while a test steps through its states: from 150 ns before the test from HP
* starts (2.15 us) to after its DONE (5.85 us), and from 150 ns before the OFF dwell of the test
* from OFF (9.2 us, after the reference wait) to the end. Under the tone ngspice takes about
* 10000 time points a microsecond against 1700 without it, so the tone all the time would make
* the run half as long again (selftest, tt). The deck checks from DONE that the tone was on
* through every dwell and break of each test.
venvelope envelope 0 pwl(0 0 2.0u 0 2.001u {open_amplitude(-8)} 5.9u {open_amplitude(-8)} 5.901u 0
+ 9.05u 0 9.051u {open_amplitude(-8)})

* solver
* Device bypass skips a device whose terminals have not moved since its last evaluation, which
* spares the bias block, the kit buffers and the idle logic-side devices on most time points, and
* KLU factors the matrix faster than the default solver. On the test from HP they cut the CPU by
* about a third, with VDET - VREF within 4 % of a run held to 25 ps steps (selftest cut at
* 5.95 us, tt: 119.9 against 124.4 mV in LP, 655 against 643 mV in HP).
.option bypass=1 klu

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, which
* triples the time points under the tone. Back at 7, VDET - VREF stays within 2 % of a run with
* a 25 ps step (selftest, tt: 121.8 against 124.4 mV in LP, 655 against 643 mV in HP).
set xtrtol=7
save v(done) v(pass2) v(pass1) v(pass0) v(vddl) v(vthp) v(vthn) v(envelope)
+ v(xchip.xcore.vdet) v(xchip.xcore.vref)
tran 1n 12.6u 0 5n
let half = v(vddl)[0] / 2
let clock_period = 50n
let detector = v(xchip.xcore.vdet) - v(xchip.xcore.vref)
let tone = vecmax(v(envelope))

* threshold step
let threshold_step = v(vthp)[0] - v(vthn)[0]
echo "threshold_step_v = $&threshold_step"

* sample instants
* DONE rises on the clock that takes the HP decision, looked for between the TEST edges of each
* test. The RTL takes the LP and OFF decisions 25 and 50 clocks earlier (a clock to start the
* break, the 8-clock break and the 16-clock dwell), each from the comparator as it latched on the
* clock before.
let done_high = v(done) gt half
let done_from = vector(2)
let done_to = vector(2)
let done_from[0] = 2.025u
let done_to[0] = 7.025u
let done_from[1] = 7.5u
let done_to[1] = 12.6u
let done_rise = vector(2)
let tone_low = vector(2)
let index = 0
while index < 2
  let in_window = done_high * (time gt done_from[index]) * (time le done_to[index])
  let done_rise[index] = vecmin(time + (1 - in_window))
  if done_rise[index] < 1
    * tone through the OFF dwell, every break and the HP sample
    let tone_window = (time ge done_rise[index] - 66 * clock_period) * (time le done_rise[index])
    let tone_low[index] = vecmin(v(envelope) + (1 - tone_window) * tone) lt 0.99 * tone
  end
  let index = index + 1
end

* detector at the three decisions of the test from HP
if done_rise[0] < 1
  let hp_time = done_rise[0] - clock_period
  let lp_time = hp_time - 25 * clock_period
  let off_time = hp_time - 50 * clock_period
  meas tran vdet_off_v find detector at=$&off_time
  meas tran vdet_lp_v find detector at=$&lp_time
  meas tran vdet_hp_v find detector at=$&hp_time
end

* self-test levels for pass_bits.py
* One line for the test from HP, read before the second test, and one for the test from OFF.
* A level that could not be read, or a decision taken without the tone, leaves a word in its
* line, so that pass_bits.py fails.
echo "# DONE PASS2 PASS1 PASS0 VDDL, volts" > pass_levels.txt
let index = 0
foreach read_time 6.95u 12.59u
  let done_v = -1000
  let pass2_v = -1000
  let pass1_v = -1000
  let pass0_v = -1000
  meas tran done_v find v(done) at=$read_time
  meas tran pass2_v find v(pass2) at=$read_time
  meas tran pass1_v find v(pass1) at=$read_time
  meas tran pass0_v find v(pass0) at=$read_time
  let vddl_v = v(vddl)[0]
  if tone_low[index]
    echo "tone off at a decision of the test read at $read_time" >> pass_levels.txt
  else
    if done_v > -1 and pass2_v > -1 and pass1_v > -1 and pass0_v > -1
      echo "$&done_v $&pass2_v $&pass1_v $&pass0_v $&vddl_v" >> pass_levels.txt
    else
      echo "unread levels at $read_time" >> pass_levels.txt
    end
  end
  let index = index + 1
end
.endc

.end
