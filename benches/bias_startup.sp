bias_startup: caystack core in HP from both supplies at zero, then OFF and HP again

.include leaf_cells.spice
.include ../circuits/pa_bypass.spice
.include ../circuits/pa_core.spice

* supplies ramp from zero in 1 us
vvdd VDD 0 pwl(0 0 1u {vdd})
vvddm VDDM 0 pwl(0 0 1u {vddl})
vvddl VDDL 0 pwl(0 0 1u {vddl})

* HP from the start, OFF at 5 us, HP again at 8 us
* Each control pin is driven by its own buf_2 on the ramping VDDL, as pa_chip drives it.
vhp hp_level 0 pwl(0 0 1u {vddl} 5u {vddl} 5.001u 0 8u 0 8.001u {vddl})
xbuf_spdt_hp hp_level 0 0 VDDL VDDL SPDT_HP sky130_fd_sc_hd__buf_2
xbuf_spdt_lp 0 0 0 VDDL VDDL SPDT_LP sky130_fd_sc_hd__buf_2
xbuf_s1_on 0 0 0 VDDL VDDL S1_ON sky130_fd_sc_hd__buf_2
xbuf_s2_on hp_level 0 0 VDDL VDDL S2_ON sky130_fd_sc_hd__buf_2
xbuf_en_ref hp_level 0 0 VDDL VDDL EN_REF sky130_fd_sc_hd__buf_2
xbuf_en_hp hp_level 0 0 VDDL VDDL EN_HP sky130_fd_sc_hd__buf_2
xbuf_en_lp 0 0 0 VDDL VDDL EN_LP sky130_fd_sc_hd__buf_2
xbuf_det_en 0 0 0 VDDL VDDL DET_EN sky130_fd_sc_hd__buf_2

* idle ports
rrfin RFIN 0 50
rload RFOUT 0 50
rclock CLK 0 1k
vthp VTHP 0 0.83
vthn VTHN 0 0.83
ccmp CMP 0 5f

xcore RFIN RFOUT VDD VDDM VDDL 0 SPDT_HP SPDT_LP S1_ON S2_ON EN_REF EN_HP EN_LP DET_EN CLK VTHP VTHN CMP pa_core

* solver
.option klu

.control
set num_threads=1
save i(vvdd) i(vvddm)
tran 1n 12u 0 5n
let failed = 0

* power-up, counted from the end of the ramp, and re-enable, from the HP edge
* Each case settles at the last time step outside 2 % of its final current, the mean of the
* 50 ns that end 20 ns before the next edge. The main stack draws from VDD, the driver from VDDM.
let start_edge = vector(2)
let end_edge = vector(2)
let settle = vector(2)
let start_edge[0] = 1u
let end_edge[0] = 4.98u
let start_edge[1] = 8u
let end_edge[1] = 11.98u
let index = 0
while index < 2
  let t0 = start_edge[index]
  let t1 = end_edge[index]
  let last_window = (time ge t1 - 50n) * (time le t1)
  let case_worst = 0
  foreach supply vvdd vvddm
    let drawn = -i($supply)
    let final = mean(drawn * last_window) / mean(last_window)
    if final < 100u
      echo "error: $supply carries no stage current at the end of case $&index"
      let failed = 1
    end
    let outside = (abs(drawn - final) gt 0.02 * final) * (time ge t0) * (time le t1)
    let last_outside = vecmax(outside * time)
    let spent = 0
    if last_outside gt t0
      let spent = last_outside - t0
    end
    if spent > case_worst
      let case_worst = spent
    end
    let final_{$supply}_{$&index} = final
  end
  let settle[index] = case_worst
  let index = index + 1
end

if failed = 0
  let settle_us = settle[0]
  if settle[1] > settle_us
    let settle_us = settle[1]
  end
  let settle_us = settle_us * 1e6
  let powerup_us = settle[0] * 1e6
  let reenable_us = settle[1] * 1e6
  let vdd_ma = final_vvdd_1 * 1e3
  let vddm_ma = final_vvddm_1 * 1e3
  echo "settle_us = $&settle_us"
  echo "powerup_us = $&powerup_us"
  echo "reenable_us = $&reenable_us"
  echo "vdd_ma = $&vdd_ma"
  echo "vddm_ma = $&vddm_ma"
end
.endc

.end
