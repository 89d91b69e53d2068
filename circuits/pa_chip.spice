* caystack PA with its mode and self-test logic

.subckt pa_chip RFIN RFOUT VDD VDDM VDDL VSS CLK RST_N MODE1 MODE0 TEST VTHP VTHN PASS2 PASS1 PASS0 DONE

* analog core
* The bench includes pa_core, so that a logic bench can put a stand-in in its place.
xcore RFIN RFOUT VDD VDDM VDDL VSS SPDT_HP SPDT_LP S1_ON S2_ON EN_REF EN_HP EN_LP DET_EN CLK VTHP VTHN CMP pa_core

* logic inputs
* Bridges and d_cosim default to 1 ns of delay; 10 ps keeps each logic edge next to its clock edge.
ainputs [CLK RST_N MODE1 MODE0 TEST CMP] [in_clk in_rst_n in_mode1 in_mode0 in_test in_cmp] input_bridge
.model input_bridge adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* mode and self-test logic
* d_cosim takes the module's inputs, then its outputs, in declaration order and each bus MSB first.
* It runs build/pa_ctrl.vvp, which must be compiled from rtl/pa_ctrl.sv before a run.
actrl [in_clk in_rst_n in_mode1 in_mode0 in_test in_cmp]
+ [out_spdt_hp out_spdt_lp out_s1_on out_s2_on out_en_ref out_en_hp out_en_lp out_det_en
+ out_pass2 out_pass1 out_pass0 out_done] pa_ctrl_rtl
.model pa_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/pa_ctrl.vvp"] delay=10p

* logic outputs
aoutputs [out_spdt_hp out_spdt_lp out_s1_on out_s2_on out_en_ref out_en_hp out_en_lp out_det_en
+ out_pass2 out_pass1 out_pass0 out_done]
+ [drive_spdt_hp drive_spdt_lp drive_s1_on drive_s2_on drive_en_ref drive_en_hp drive_en_lp drive_det_en
+ drive_pass2 drive_pass1 drive_pass0 drive_done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* output buffers
xbuf_spdt_hp drive_spdt_hp VSS VSS VDDL VDDL SPDT_HP sky130_fd_sc_hd__buf_2
xbuf_spdt_lp drive_spdt_lp VSS VSS VDDL VDDL SPDT_LP sky130_fd_sc_hd__buf_2
xbuf_s1_on drive_s1_on VSS VSS VDDL VDDL S1_ON sky130_fd_sc_hd__buf_2
xbuf_s2_on drive_s2_on VSS VSS VDDL VDDL S2_ON sky130_fd_sc_hd__buf_2
xbuf_en_ref drive_en_ref VSS VSS VDDL VDDL EN_REF sky130_fd_sc_hd__buf_2
xbuf_en_hp drive_en_hp VSS VSS VDDL VDDL EN_HP sky130_fd_sc_hd__buf_2
xbuf_en_lp drive_en_lp VSS VSS VDDL VDDL EN_LP sky130_fd_sc_hd__buf_2
xbuf_det_en drive_det_en VSS VSS VDDL VDDL DET_EN sky130_fd_sc_hd__buf_2
xbuf_pass2 drive_pass2 VSS VSS VDDL VDDL PASS2 sky130_fd_sc_hd__buf_2
xbuf_pass1 drive_pass1 VSS VSS VDDL VDDL PASS1 sky130_fd_sc_hd__buf_2
xbuf_pass0 drive_pass0 VSS VSS VDDL VDDL PASS0 sky130_fd_sc_hd__buf_2
xbuf_done drive_done VSS VSS VDDL VDDL DONE sky130_fd_sc_hd__buf_2

.ends pa_chip
