caystack detector and comparator, RF stepped through the trip point
.include ../circuits/pa_detector.spice
.include ../circuits/pa_comparator.spice

* thresholds
* vthn and step are vref_v and vdet_step_v as this bench printed them at tt
.param vthn=0.8294 step=0.0159

* RF steps
* off until t0, then from p0 up in 0.25 dB steps of two clocks each
.param p0=-8 dp=0.25 t0=0.3u tstep=100n frf=900e6

* supplies and enable
vvddl vddl 0 {vddl}
vdeten deten 0 {vddl}

* detector bias, 10 uA at tt from a resistor to VDDL
xrbias vddl ibdet 0 sky130_fd_pr__res_high_po w=0.5 l=170

* RFOUT: 50 ohm source into a 50 ohm load
* The source's open-circuit amplitude is twice the peak at RFOUT for the power of the step.
brf rfsrc 0 v={time >= t0 ? 2*sqrt(0.1*pwr(10, (p0 + dp*floor((time - t0)/tstep))/10))*sin(2*pi*frf*time) : 0}
rsrc rfsrc rfout 50
rload rfout 0 50

* clock, 20 MHz with 1 ns edges
vclk clksrc 0 pulse(0 {vddl} 40n 1n 1n 24n 50n)
rclk clksrc clk 100

* threshold pins
vvthn vthn 0 {vthn}
vvthp vthp 0 {vthn + step}

xdet rfout deten vdet vref ibdet vddl 0 pa_detector
xcmp vdet vref vthp vthn clk deten cmp vddl 0 pa_comparator
* one digital input
ccmp cmp 0 5f

.control
set num_threads=1
save v(cmp) v(vdet) v(vref) v(vddl)
tran 40p 1.9u 0 40p
let diff = v(vdet) - v(vref)
let cmpn = v(cmp)/v(vddl)
meas tran vref_v avg v(vref) from=0.2u to=0.3u
meas tran vdet_off_v avg diff from=0.2u to=0.3u
meas tran cmp_off max cmpn from=0.1u to=0.3u
* -6 dBm is the ninth step
meas tran vdet_step_v avg diff from=1.14u to=1.2u
meas tran cmp_rise_s when cmpn=0.5 rise=1 from=0.3u
let trip_dbm = -8 + 0.25*floor((cmp_rise_s - 0.3u)/100n)
let threshold_error_db = trip_dbm + 6
print vref_v vdet_off_v vdet_step_v cmp_off trip_dbm threshold_error_db
.endc
.end
