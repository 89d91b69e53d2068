* caystack core testbench harness: supplies, 50 ohm ports, and control pins held by kit buffers

* pa_core, whose bypass branch each deck includes, so that one can leave it out
.include ../circuits/pa_core.spice

* supplies
vvdd VDD 0 {vdd}
vvddm VDDM 0 {vddl}
vvddl VDDL 0 {vddl}

* mode levels, from each deck's hp_mode and lp_mode
* The logic does not act during these runs, so each control pin is held by its own buf_2, as
* pa_chip drives it.
vhp hp_level 0 {vddl*hp_mode}
vlp lp_level 0 {vddl*lp_mode}
vref ref_level 0 {vddl*max(hp_mode, lp_mode)}
xbuf_spdt_hp hp_level 0 0 VDDL VDDL SPDT_HP sky130_fd_sc_hd__buf_2
xbuf_spdt_lp lp_level 0 0 VDDL VDDL SPDT_LP sky130_fd_sc_hd__buf_2
xbuf_s1_on lp_level 0 0 VDDL VDDL S1_ON sky130_fd_sc_hd__buf_2
xbuf_s2_on hp_level 0 0 VDDL VDDL S2_ON sky130_fd_sc_hd__buf_2
xbuf_en_ref ref_level 0 0 VDDL VDDL EN_REF sky130_fd_sc_hd__buf_2
xbuf_en_hp hp_level 0 0 VDDL VDDL EN_HP sky130_fd_sc_hd__buf_2
xbuf_en_lp lp_level 0 0 VDDL VDDL EN_LP sky130_fd_sc_hd__buf_2
xbuf_det_en 0 0 0 VDDL VDDL DET_EN sky130_fd_sc_hd__buf_2

* detector idle: clock held low, threshold pins at the replica level
rclock CLK 0 1k
vthp VTHP 0 {vthn}
vthn VTHN 0 {vthn}
ccmp CMP 0 5f

xcore RFIN RFOUT VDD VDDM VDDL 0 SPDT_HP SPDT_LP S1_ON S2_ON EN_REF EN_HP EN_LP DET_EN CLK VTHP VTHN CMP pa_core
