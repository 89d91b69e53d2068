* caystack chip testbench harness: supplies, clock, reset, 50 ohm ports and the chip

.include leaf_cells.spice
.include ../circuits/pa_bypass.spice
.include ../circuits/pa_core.spice
.include ../circuits/pa_chip.spice

* supplies
vvdd VDD 0 {vdd}
vvddm VDDM 0 {vddl}
vvddl VDDL 0 {vddl}

* clock and reset
* The clock is a squared sine with edges of about 0.8 ns (10 to 90 %) through their midpoints at
* 0.5 ns and 25.5 ns of each 50 ns period, as a pulse with 1 ns ramps has them. A pulse source puts
* four breakpoints a period, after each of which ngspice cuts its step tenfold and grows it back,
* which took twice the time points of this source outside the tone (selftest cut at 1.9 us, tt).
bclock clock_source 0 v = {vddl}/2*(1 + tanh(21.9*sin(6.283185307*20e6*(time - 0.5n))))
rclock clock_source CLK 100
vreset reset_source 0 pwl(0 0 200n 0 201n {vddl})
rreset reset_source RST_N 1k

* requests, from each deck's sources
rmode1 mode1_source MODE1 1k
rmode0 mode0_source MODE0 1k
rtest test_source TEST 1k

* RF source and load
* The deck's envelope source sets the open-circuit amplitude, twice the amplitude into a match.
.func open_amplitude(dbm) {2*sqrt(0.1*10**(dbm/10))}
brf rf_source 0 v = v(envelope)*sin(6.283185307*900e6*time)
rrf rf_source RFIN 50
rload RFOUT 0 50

* comparator threshold
* VTHN sits at the replica follower's output and VTHP one detector step above it, the step
* for -6 dBm at RFOUT (threshold bench, tt: vref_v 0.8294 V, vdet_step_v 15.90 mV).
.param vthn=0.8294 vthp={vthn + 15.9m}
vthp VTHP 0 {vthp}
vthn VTHN 0 {vthn}

* pin loads
cpass2 PASS2 0 1p
cpass1 PASS1 0 1p
cpass0 PASS0 0 1p
cdone DONE 0 1p

xchip RFIN RFOUT VDD VDDM VDDL 0 CLK RST_N MODE1 MODE0 TEST VTHP VTHN PASS2 PASS1 PASS0 DONE pa_chip
