selftest: pa_chip self-test raised from HP and from OFF, with the tester's -8 dBm tone

.include chip_harness.spice

* requests
* Rising clock edges come at 0.5 ns + k * 50 ns, and every request edge lies midway between two.
* HP from 0.225 us, TEST from HP at 2.025 us, OFF at 6.025 us, TEST from OFF at 7.025 us.
vmode1 mode1_source 0 pwl(0 0 0.225u 0 0.226u {vddl} 6.025u {vddl} 6.026u 0)
vmode0 mode0_source 0 0
vtest test_source 0 pwl(0 0 2.025u 0 2.026u {vddl} 6.025u {vddl} 6.026u 0 7.025u 0 7.026u {vddl})

* tester tone
* A production tester may pulse its source, so the tone is on only where a decision sees it. For
* the test from HP it stays on from 150 ns before the test through the OFF decision, so that the
* hold node starts the OFF dwell from the HP level. Every other decision gets the tone from 355 ns
* before the comparator's latch to 10 ns after the clock that takes the decision. That is more
* than twice the time that VDET - VREF takes to come within 2 % of its level under a steady tone,
* at most 160 ns in LP and 145 ns in HP, and 7 ns in OFF within 2 % of the threshold step
* (selftest with the tone pulsed and steady, tt and ss_cold). The decisions fall on fixed clocks
* 25 apart, the first of the test from OFF after its 40-clock reference wait, and the deck checks
* every window from DONE.
.param tone_on={open_amplitude(-8)}
venvelope envelope 0 pwl(0 0
+ 2.0u 0 2.001u {tone_on} 3.36u {tone_on} 3.361u 0
+ 4.195u 0 4.196u {tone_on} 4.61u {tone_on} 4.611u 0
+ 5.445u 0 5.446u {tone_on} 5.86u {tone_on} 5.861u 0
+ 9.595u 0 9.596u {tone_on} 10.01u {tone_on} 10.011u 0
+ 10.845u 0 10.846u {tone_on} 11.26u {tone_on} 11.261u 0
+ 12.095u 0 12.096u {tone_on} 12.51u {tone_on} 12.511u 0)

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
tran 1n 12.56u 0 5n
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
let done_to[1] = 12.56u
let done_rise = vector(2)
let tone_low = vector(2)
let tone_ahead = 350n
let index = 0
while index < 2
  let in_window = done_high * (time gt done_from[index]) * (time le done_to[index])
  let done_rise[index] = vecmin(time + (1 - in_window))
  if done_rise[index] < 1
    * decision instants, OFF, LP and HP, and the tone over each one's window
    let hp_time = done_rise[index] - clock_period
    let decision = vector(3)
    let decision[0] = hp_time - 50 * clock_period
    let decision[1] = hp_time - 25 * clock_period
    let decision[2] = hp_time
    let tone_window = (time ge decision[0] - tone_ahead) * (time le decision[0] + clock_period)
    if index eq 0
      let tone_window = (time ge done_rise[0] - 75 * clock_period) * (time le decision[0] + clock_period)
    end
    let tone_window = tone_window + (time ge decision[1] - tone_ahead) * (time le decision[1] + clock_period)
    let tone_window = tone_window + (time ge decision[2] - tone_ahead) * (time le decision[2] + clock_period)
    let tone_low[index] = vecmin(v(envelope) + (1 - tone_window) * tone) lt 0.99 * tone

    * detector at the three decisions
    let off_time = decision[0]
    let lp_time = decision[1]
    if index eq 0
      meas tran vdet_off_v find detector at=$&off_time
      meas tran vdet_lp_v find detector at=$&lp_time
      meas tran vdet_hp_v find detector at=$&hp_time
    else
      meas tran vdet_off_from_off_v find detector at=$&off_time
      meas tran vdet_lp_from_off_v find detector at=$&lp_time
      meas tran vdet_hp_from_off_v find detector at=$&hp_time
    end
  end
  let index = index + 1
end

* self-test levels for pass_bits.py
* One line for the test from HP, read before the second test, and one for the test from OFF.
* A level that could not be read, or a decision taken without the tone, leaves a word in its
* line, so that pass_bits.py fails.
echo "# DONE PASS2 PASS1 PASS0 VDDL, volts" > pass_levels.txt
let index = 0
foreach read_time 6.95u 12.55u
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
