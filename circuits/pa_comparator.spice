* caystack detector comparator, clocked, two input pairs
.subckt pa_comparator VDET VREF VTHP VTHN CLK DET_EN CMP VDDL VSS

* clock gate and buffer, sized for the latch tail and four precharge gates
* While DET_EN is low the clock rests low, so the latch sits precharged, CMP holds, and the input
* pairs and latch draw no switching current. The series pull-down is twice as wide to keep the
* edge of the single inverter it replaces.
xck1n clock_n CLK gate_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1e gate_mid DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1p clock_n CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1q clock_n DET_EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2n clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2p clock clock_n VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail bias, about 8 uA
xbr VDDL tail_bias VSS sky130_fd_pr__res_high_po w=0.5 l=220
xbn tail_bias tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tails, one per pair
* Each pair keeps its own current, so the two keep equal transconductance when VREF moves
* away from VTHN. 16/2 saturates with 0.15 V, left when VREF sits 50 mV under VTHN.
xtails tail_signal tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtailt tail_threshold tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* signal and threshold pairs
* 96 um2 each: 0.48 mV offset sigma a pair, against a step near 15 mV
xin1 load_x VDET tail_signal VSS sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin2 load_y VREF tail_signal VSS sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin3 load_y VTHP tail_threshold VSS sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin4 load_x VTHN tail_threshold VSS sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58

* pair loads, 50 kohm
* The pairs drive resistors rather than the latch, so the latch's full swing never reaches
* VDET and VREF through the pairs' gate-drain capacitance. 154 um2 each keeps their mismatch
* near 0.25 mV at the input.
xrlx VDDL load_x VSS sky130_fd_pr__res_high_po w=1 l=154
xrly VDDL load_y VSS sky130_fd_pr__res_high_po w=1 l=154

* clocked latch
* 16 um2 inputs: their offset divided by the pairs' gain of about 4.5 stays near 0.3 mV
xlt latch_tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlix side_x load_y latch_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xliy side_y load_x latch_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnx out_x out_y side_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlny out_y out_x side_y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpx out_x out_y VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpy out_y out_x VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge, minimum size
xrsx side_x clock VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsy side_y clock VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrox out_x clock VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroy out_y clock VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch outputs buffered
* Equal inverters load both latch outputs alike in either held state. They switch near 0.5 V,
* below the dip that both outputs take together before the latch resolves, which would otherwise
* pulse CMP.
xbxn set_x out_x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbxp set_x out_x VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbyn set_y out_y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp set_y out_y VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch, minimum size
xsp1 held set_y nor_x VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 nor_x held_n VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 held set_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsn2 held held_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrp1 held_n set_x nor_y VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 nor_y held VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 held_n set_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrn2 held_n held VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output driver, one gate input or 5 fF within a nanosecond
xon CMP held_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop CMP held_n VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pa_comparator
