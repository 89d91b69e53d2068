* caystack analog core
.subckt pa_core RFIN RFOUT VDD VDDM VDDL VSS SPDT_HP SPDT_LP S1_ON S2_ON EN_REF EN_HP EN_LP DET_EN CLK VTHP VTHN CMP

* input switch
xspdt RFIN hp_in lp_in SPDT_HP SPDT_LP VDDL VSS pa_spdt

* HP input series inductor
* 7.4 nH tunes out the capacitive part of the HP input, which read 52 - 42j ohm at RFIN without
* it (sparams, tt). The switch side keeps the name hp_in, because the stress benches read the HP
* throw's devices on it.
lhp hp_in lhp1 7.4n
rlhp lhp1 drv_in {6.2832*0.9e9*7.4n/30}

* HP driver and its drain choke
* 30 nH resonates the driver's drain and the main stage's input near 900 MHz
xdrv drv_in drv_out ib_drv vstack_m VSS pa_driver
ldrv VDDM ldrv1 30n
rldrv ldrv1 drv_out {6.2832*0.9e9*30n/30}

* HP main stage
xmain drv_out main_d ib_main vstack1 vstack2 VSS pa_main

* HP output match
* shunt choke and series 7.9 pF present about 60 ohm at the main drain
lch VDD lch1 19.3n
rlch lch1 main_d {6.2832*0.9e9*19.3n/30}
xcout main_d RFOUT sky130_fd_pr__cap_mim_m3_1 w=62.5 l=62.5

* bypass branch, one instance so that a bench can leave it out
xbyp lp_in RFOUT S1_ON S2_ON ib_byp vstack_m VDDM VDDL VSS pa_bypass

* main stack gate divider from VDD, 50 kohm
* Taps at 0.93 and 0.61 of VDD give the bottom device the most DC and the top one the least,
* because the stiff middle gate puts the larger share of the swing on the top two. At 0.89 and
* 0.57 the top device reached 2.29 V at ff with high passives, and ss_hot lost 0.7 dB of P1dB.
* 12 kohm behind each tap and 4 pF recover within 0.2 us from the gate charge that HP turn-on draws
xrv1 VDD vstack2 VSS sky130_fd_pr__res_high_po w=1 l=9.2
xrv2 vstack2 vstack1 VSS sky130_fd_pr__res_high_po w=1 l=43.5
xrv3 vstack1 VSS VSS sky130_fd_pr__res_high_po w=1 l=83.8
xcv1 vstack1 VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcv2 vstack2 VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* driver and bypass stack gate divider from VDDM, 50 kohm
* tap at 0.85 of VDDM
xrvm1 VDDM vstack_m VSS sky130_fd_pr__res_high_po w=1 l=20.5
xrvm2 vstack_m VSS VSS sky130_fd_pr__res_high_po w=1 l=117
xcvm vstack_m VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* estimated wire loads
* The drain and output runs are about 150 um of wide top metal, the others under 100 um.
cw_drv drv_out VSS 40f
cw_main main_d VSS 80f
cw_out RFOUT VSS 80f
cw_hp hp_in VSS 20f
cw_drv_in drv_in VSS 20f
cw_lp lp_in VSS 20f

* bias
xbias EN_REF EN_HP EN_LP DET_EN ib_drv ib_main ib_byp ib_det VDDL VSS pa_bias

* self-test detector and comparator
xdet RFOUT DET_EN vdet vref ib_det VDDL VSS pa_detector
xcmp vdet vref VTHP VTHN CLK DET_EN CMP VDDL VSS pa_comparator

.ends pa_core
