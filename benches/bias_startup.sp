bias_startup: pa_bias power-up, OFF and re-enable, then the LP, detector and HP legs alone
.include ../circuits/pa_bias.spice

* supply ramp
vsupply vddl 0 pwl(0 0 1u {vddl})
vsense_supply vddl vddl_bias 0

* enable buffers from VDDL
vref_in ref_in 0 pwl(0 0 1u {vddl} 5u {vddl} 5.001u 0 8u 0 8.001u {vddl})
vhp_in hp_in 0 pwl(0 0 1u {vddl} 5u {vddl} 5.001u 0 8u 0 8.001u {vddl}
+ 12u {vddl} 12.001u 0 13.55u 0 13.551u {vddl})
vlp_in lp_in 0 pwl(0 0 12.05u 0 12.051u {vddl} 13.5u {vddl} 13.501u 0)
vdet_in det_in 0 pwl(0 0 12.05u 0 12.051u {vddl} 13.5u {vddl} 13.501u 0)
xbuf_ref ref_in 0 0 vddl vddl en_ref sky130_fd_sc_hd__buf_2
xbuf_hp hp_in 0 0 vddl vddl en_hp sky130_fd_sc_hd__buf_2
xbuf_lp lp_in 0 0 vddl vddl en_lp sky130_fd_sc_hd__buf_2
xbuf_det det_in 0 0 vddl vddl det_en sky130_fd_sc_hd__buf_2

xdut en_ref en_hp en_lp det_en ib_drv ib_main ib_byp ib_det vddl_bias 0 pa_bias

* stage bias replicas with their decoupling
vsense_main ib_main main_gate 0
xmain_replica main_gate main_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cmain main_gate 0 2p
vsense_drive ib_drv drive_gate 0
xdrive_replica drive_gate drive_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdrive drive_gate 0 2p
vsense_bypass ib_byp bypass_gate 0
xbypass_replica bypass_gate bypass_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbypass bypass_gate 0 2p
vsense_detect ib_det detect_gate 0
xdetect_replica detect_gate detect_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdetect detect_gate 0 2p

* copy of the core resistor, read at 20 uA to turn its voltage into the reference current
xresistor_copy resistor_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=15.8
iresistor_copy 0 resistor_top 20u

* Gear integration: the trapezoidal rule rings on the pin currents into the decoupling caps.
.options method=gear

.control
set num_threads=1
save i(vsense_main) i(vsense_drive) i(vsense_bypass) i(vsense_detect) i(vsense_supply) v(xdut.rtop) v(resistor_top)
tran 1n 15u 0 5n
let failed = 0

* cases: power-up, re-enable from OFF, LP and detector legs, HP legs; each window ends
* 20 ns ahead of the next edge and takes its final value over its last 50 ns
* A case settles at the last time step outside 2 % of the final value.
let start_edge = vector(4)
let end_edge = vector(4)
let settle = vector(4)
let start_edge[0] = 1u
let end_edge[0] = 4.98u
let start_edge[1] = 8u
let end_edge[1] = 11.98u
let start_edge[2] = 12.05u
let end_edge[2] = 13.48u
let start_edge[3] = 13.55u
let end_edge[3] = 15u

let index = 0
while index < 4
  let t0 = start_edge[index]
  let t1 = end_edge[index]
  let last_window = (time ge t1 - 50n) * (time le t1)
  set probes = ( vsense_main vsense_drive )
  if index = 2
    set probes = ( vsense_bypass vsense_detect )
  end
  let case_worst = 0
  foreach probe $probes
    let final = mean(i($probe) * last_window) / mean(last_window)
    if final < 1u
      echo "error: $probe carries no current at the end of case $&index"
      let failed = 1
    end
    let outside = (abs(i($probe) - final) gt 0.02 * final) * (time ge t0) * (time le t1)
    let last_outside = vecmax(outside * time)
    let spent = 0
    if last_outside gt t0
      let spent = last_outside - t0
    end
    if spent > case_worst
      let case_worst = spent
    end
    let final_{$probe}_{$&index} = final
    let settle_{$probe}_{$&index} = spent
  end
  let settle[index] = case_worst
  let index = index + 1
end

* reference current through a copy of the core resistor, in HP
let hp_window = (time ge 11.88u) * (time le 11.98u)
let resistor_volts = mean(v(resistor_top) * hp_window) / mean(hp_window)
let core_volts = mean(v(xdut.rtop) * hp_window) / mean(hp_window)
if core_volts le 0
  echo "error: no current in the core resistor"
  let failed = 1
end

* OFF supply current of the block
let off_window = (time ge 7.8u) * (time le 7.95u)
let off_current = mean(i(vsense_supply) * off_window) / mean(off_window)

if failed = 0
  let settle_us = settle[0]
  if settle[1] > settle_us
    let settle_us = settle[1]
  end
  let settle_us = settle_us * 1e6
  let powerup_us = settle[0] * 1e6
  let reenable_us = settle[1] * 1e6
  let lp_settle_ns = settle_vsense_bypass_2 * 1e9
  let det_settle_ns = settle_vsense_detect_2 * 1e9
  let hp_leg_settle_ns = settle[3] * 1e9
  let ib_main_ua = final_vsense_main_1 * 1e6
  let ib_drv_ua = final_vsense_drive_1 * 1e6
  let ib_byp_ua = final_vsense_bypass_2 * 1e6
  let ib_det_ua = final_vsense_detect_2 * 1e6
  let iref_ua = core_volts / resistor_volts * 20
  let r_kohm = resistor_volts / 20u / 1000
  let off_na = off_current * 1e9
  echo "settle_us = $&settle_us"
  echo "powerup_us = $&powerup_us"
  echo "reenable_us = $&reenable_us"
  echo "lp_settle_ns = $&lp_settle_ns"
  echo "det_settle_ns = $&det_settle_ns"
  echo "hp_leg_settle_ns = $&hp_leg_settle_ns"
  echo "ib_main_ua = $&ib_main_ua"
  echo "ib_drv_ua = $&ib_drv_ua"
  echo "ib_byp_ua = $&ib_byp_ua"
  echo "ib_det_ua = $&ib_det_ua"
  echo "iref_ua = $&iref_ua"
  echo "r_kohm = $&r_kohm"
  echo "off_na = $&off_na"
end
.endc
.end
