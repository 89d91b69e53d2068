* caystack output detector, source-follower rectifier with a matched replica
.subckt pa_detector RFOUT DET_EN VDET VREF IB_DET VDDL VSS

* enable, minimum size: it drives only switch gates
xenn enable_n DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xenp enable_n DET_EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias input, 10 uA, the diode the bias block is checked against
xin IB_DET IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower sinks, about 3 uA each
* 45 um2 each: their current mismatch adds about 0.3 mV to the follower pair
xsd hold IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=7.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsr hold_replica IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=7.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate bias replica, about 7 uA
* mb is three followers side by side, so VREF sits within a few mV of its source, which the
* strongly inverted diode mx holds at a level that drifts little over temperature. Three times a
* follower's current lets the gate bias slew up from VSS in about 300 ns after DET_EN rises.
xsp mirror IB_DET VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=7.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpd mirror mirror VDDL VDDL sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xps gate_bias mirror VDDL VDDL sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmb gate_bias gate_bias replica_source replica_source sky130_fd_pr__nfet_01v8 w=144 l=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
xmx replica_source replica_source VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgoff gate_bias enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower drain supply, an 8 um switch and a 1 pF reservoir for the HP charging pulses
* The drain is pulled low with the gate bias while disabled, so an HP swing on the parked gate
* stays within the oxide rating.
xdsw drain enable_n VDDL VDDL sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdoff drain enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdrain drain VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output tap
* 0.165 pF in series, then 45 fF beside the follower gate, pass about 0.4 of the RFOUT swing:
* under 1 V at the gate at +17 dBm, and under 0.1 pF on RFOUT
xctap RFOUT tap sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xcdiv tap VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
xrtap gate_bias tap VSS sky130_fd_pr__res_high_po w=0.35 l=64

* replica gate, the same bias network and capacitance without RF
xcrep tap_replica VSS sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
xrrep gate_bias tap_replica VSS sky130_fd_pr__res_high_po w=0.35 l=64

* follower pair
* 48 um2 each: 0.68 mV offset sigma; wide for weak inversion, where the rectified step is largest
xfd drain tap hold hold sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xfr drain tap_replica hold_replica hold_replica sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* deep n-well pockets
* The followers and mb sit in their own pockets, at VDDL, with bodies tied to sources, which
* keeps their gate oxide within 1.8 V with the gate above VDDL. The pocket diodes are left out:
* with their near-zero series resistance ngspice stalls on these high-impedance nodes, and their
* 90 fF is about a tenth of what the sinks discharge.

* hold capacitors, 0.7 pF
* With the filters they bring the hold node under the threshold about 500 ns after HP stops.
xchd hold VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xchr hold_replica VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* output filters
* The follower's gate-source capacitance puts about 10 mV of 900 MHz ripple on the hold node,
* which the comparator would sample at whatever phase the clock meets. 40 kohm into 0.35 pF and
* the comparator's input take it down by more than 100.
xrod hold VDET VSS sky130_fd_pr__res_high_po w=0.35 l=43
xcod VDET VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xror hold_replica VREF VSS sky130_fd_pr__res_high_po w=0.35 l=43
xcor VREF VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* outputs parked low while disabled, minimum switches
xodd VDET enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodr VREF enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pa_detector
