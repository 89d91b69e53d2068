* caystack bypass branch: LP core behind its L-C-L-C network
.subckt pa_bypass LP_IN RFOUT S1_ON S2_ON IBIAS VSTACK VDDM VDDL VSS

* input step-up, 40.8 nH in series
lin LP_IN lin1 40.8n
rlin lin1 step_up {6.2832*0.9e9*40.8n/30}

xlp step_up byp_d net_out RFOUT S1_ON S2_ON IBIAS VSTACK VDDL VSS pa_lpcore

* L-C-L-C network: shunt L to VDDM, series C, shunt L, series C
* two sections of Q near 0.95 raise the bypass drain's load to about 180 ohm
lbya VDDM lbya1 23.8n
rlbya lbya1 byp_d {6.2832*0.9e9*23.8n/30}
xcbya byp_d net_m sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
lbyb net_m lbyb1 9.83n
rlbyb lbyb1 VSS {6.2832*0.9e9*9.83n/30}
xcbyb net_m net_out sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

.ends pa_bypass
