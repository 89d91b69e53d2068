lp_idle: pa_chip quiescent supply current in LP, no tone

.include chip_harness.spice

* requests
* LP from reset; no test, no tone
vmode1 mode1_source 0 0
vmode0 mode0_source 0 {vddl}
vtest test_source 0 0
venvelope envelope 0 0

* solver
.option klu

* The logic raises LP about 0.65 us after reset and the bypass replica takes about 0.8 us more
* to charge, so the run goes to 2.2 us and averages over its last 200 ns, four clock periods.
.control
set num_threads=1
save i(vvdd) i(vvddm) i(vvddl)
tran 1n 2.2u 0 5n

let vdd_a = 1
let vddm_a = 1
let vddl_a = 1
meas tran vdd_a avg i(vvdd) from=2u to=2.2u
meas tran vddm_a avg i(vvddm) from=2u to=2.2u
meas tran vddl_a avg i(vvddl) from=2u to=2.2u

* each source reads negative while it delivers current
if vdd_a < 1 and vddm_a < 1 and vddl_a < 1
  let vdd_ma = -vdd_a/1m
  let vddm_ma = -vddm_a/1m
  let vddl_ma = -vddl_a/1m
  let current_ma = vdd_ma + vddm_ma + vddl_ma
  echo "current_ma = $&current_ma"
  echo "vdd_ma = $&vdd_ma"
  echo "vddm_ma = $&vddm_ma"
  echo "vddl_ma = $&vddl_ma"
end
.endc

.end
