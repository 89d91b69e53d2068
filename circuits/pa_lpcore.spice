* caystack low-power core: bypass stage and bypass switch
.subckt pa_lpcore IN BYP_DRAIN NET_OUT RFOUT S1_ON S2_ON IBIAS VSTACK VDDL VSS

* bypass stack, 128 um each: low knee for a 1.3 V swing on the 1.8 V VDDM
xmb1 b1 gb1 VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xmb2 BYP_DRAIN gb2 b1 b1 sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9

* bypass pockets tied to each drain
* Magic extracts every deep n-well's junction to the substrate as a capacitor and writes no
* diode, so the pocket diodes are left out of this cell and the extracted netlist carries that
* capacitance. The kit's p-well to deep n-well diode is left out too: its model stalls ngspice's
* time step.

* bypass stack gate cap, 1.2 pF
xcb2 gb2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrb2 VSTACK gb2 VSS sky130_fd_pr__res_high_po w=0.35 l=19

* input coupling and termination
* 400 ohm to the replica node sets the gate's DC; the series input L and 0.8 pF step 50 ohm
* up to it
xcbin IN gb1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 2.85 um is the kit's drawn width nearest 2 um, and 2.21 um keeps 395 ohm
xrbt gb1 IBIAS VSS sky130_fd_pr__res_high_po w=2.85 l=2.21
xcbg gb1 VSS sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1

* bias replica, 1:100
* 20 uA in 1.28 um sets about 1.7 mA, deep class AB
xmbr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* 3 pF grounds the termination at 900 MHz, and 20 uA charges it in about 120 ns
xcbr IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* S1 series arm, three 400 um devices: about 5 ohm on in series
xs11 sa0 gs11 sa1 ws11 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
xs12 sa1 gs12 sa2 ws12 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
xs13 sa2 gs13 sa3 ws13 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* S1 DC blocks, 6 pF
xcs1a NET_OUT sa0 sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xcs1b sa3 RFOUT sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* S1 gates, 20 kohm each
xrs11 s1g gs11 VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrs12 s1g gs12 VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrs13 s1g gs13 VSS sky130_fd_pr__res_high_po w=0.35 l=19

* S1 channel bias, 3.6 kohm to the arm's bias node, at the kit's 0.69 um width
xrc10 sa0 s1ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58
xrc11 sa1 s1ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58
xrc12 sa2 s1ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58
xrc13 sa3 s1ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58

* network output held at 0 V between its blocking caps
xrno NET_OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48

* S2 shunt arm, two 100 um devices
xs21 sb0 gs21 sb1 ws21 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xs22 sb1 gs22 sb2 ws22 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* S2 DC blocks, 6 pF
xcs2a NET_OUT sb0 sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xcs2b sb2 VSS sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* S2 gates and channel bias
xrs21 s2g gs21 VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrs22 s2g gs22 VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrc20 sb0 s2ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58
xrc21 sb1 s2ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58
xrc22 sb2 s2ch VSS sky130_fd_pr__res_high_po w=0.69 l=6.58

* switch p-wells float on 50 kohm to VSS
* The off channel sits at VDDL/2, so a p-well at 0 V keeps every junction reverse-biased under the swing.
xrw11 ws11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
xrw12 ws12 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
xrw13 ws13 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
xrw21 ws21 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
xrw22 ws22 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48

* arm drivers: gate follows the control, the channel takes VDDL/2 when off
* 8.8 kohm dividers (0.69 um wide) give 4.4 kohm behind the channel resistors, so the 6 pF blocks
* settle in about 250 ns
xi1p s1n S1_ON VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n s1n S1_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p s1g s1n VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1n s1g s1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1a s1n s1ch VSS sky130_fd_pr__res_high_po w=0.69 l=17.59
xd1b s1ch VSS VSS sky130_fd_pr__res_high_po w=0.69 l=17.59
xi2p s2n S2_ON VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n s2n S2_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p s2g s2n VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2n s2g s2n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2a s2n s2ch VSS sky130_fd_pr__res_high_po w=0.69 l=17.59
xd2b s2ch VSS VSS sky130_fd_pr__res_high_po w=0.69 l=17.59

.ends pa_lpcore
