tone: pa_chip with a -25 dBm 900 MHz tone while MODE steps OFF, LP, HP

.include chip_harness.spice

* requests
* OFF from reset, LP from 0.25 us, HP from 2.1 us; no test
vmode1 mode1_source 0 pwl(0 0 2.1u 0 2.101u {vddl})
vmode0 mode0_source 0 pwl(0 0 0.25u 0 0.251u {vddl} 2.1u {vddl} 2.101u 0)
vtest test_source 0 0

* tone windows
* The tone is on only around the three windows, so that the step can grow between them; inside
* them the truncation error alone holds it near 30 points a cycle, and the gains agree within
* 0.03 dB with a run held to 50 ps steps throughout, which costs three times as much (tone, tt).
* Each window opens in 1 ns, settles 9 ns and is measured over the next 20 ns, 18 cycles.
* The LP window comes 1.8 us after its MODE edge: the bypass replica's 10 pF charges for about
* 0.8 us after EN_LP, and the gain is 3 dB short 1.15 us after the edge at tt and 12 dB short
* 1.4 us after it at ss_cold. The HP window comes 1.6 us after its edge: the main stack's gate
* divider recovers slowly from the turn-on kick, and 1 us after the edge the gain is 0.2 dB
* short at tt and 1.2 dB short at ss_cold (tone runs).
.param tone={open_amplitude(-25)}
venvelope envelope 0 pwl(
+ 0 0 210n 0 211n {tone} 240n {tone} 241n 0
+ 2.04u 0 2.041u {tone} 2.07u {tone} 2.071u 0
+ 3.69u 0 3.691u {tone} 3.72u {tone} )

* solver
.option klu

.control
set num_threads=1
save v(RFOUT) v(xchip.xcore.xbyp.xlp.gs11) v(xchip.xcore.xbyp.xlp.gs21)
tran 1n 3.72u 0 5n

* 900 MHz output power in each window, over 18 whole cycles (20 ns)
let carrier_i = v(RFOUT)*cos(5.654866776e9*time)
let carrier_q = v(RFOUT)*sin(5.654866776e9*time)
let off_i = 0
let off_q = 0
let lp_i = 0
let lp_q = 0
let hp_i = 0
let hp_q = 0
meas tran off_i avg carrier_i from=220n to=240n
meas tran off_q avg carrier_q from=220n to=240n
meas tran lp_i avg carrier_i from=2.05u to=2.07u
meas tran lp_q avg carrier_q from=2.05u to=2.07u
meas tran hp_i avg carrier_i from=3.7u to=3.72u
meas tran hp_q avg carrier_q from=3.7u to=3.72u
let off_w = 2*(off_i^2 + off_q^2)/50
let lp_w = 2*(lp_i^2 + lp_q^2)/50
let hp_w = 2*(hp_i^2 + hp_q^2)/50

* both arms above threshold, from the first MODE edge to the end
let both = (v(xchip.xcore.xbyp.xlp.gs11) gt 0.4) * (v(xchip.xcore.xbyp.xlp.gs21) gt 0.4)
let overlap_s = -1
meas tran overlap_s integ both from=0.25u to=3.72u

if off_w > 0 and lp_w > 0 and hp_w > 0 and overlap_s > -1
  let off_leak_dbm = 10*log10(off_w/1m)
  let lp_gain_db = 10*log10(lp_w/1m) + 25
  let hp_gain_db = 10*log10(hp_w/1m) + 25
  let min_gain_db = lp_gain_db
  if hp_gain_db < lp_gain_db
    let min_gain_db = hp_gain_db
  end
  let arm_overlap_ns = overlap_s/1n
  echo "hp_gain_db = $&hp_gain_db"
  echo "lp_gain_db = $&lp_gain_db"
  echo "min_gain_db = $&min_gain_db"
  echo "off_leak_dbm = $&off_leak_dbm"
  echo "arm_overlap_ns = $&arm_overlap_ns"
end
.endc

.end
