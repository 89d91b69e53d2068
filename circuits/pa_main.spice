* caystack main stage, 3-stack
.subckt pa_main IN OUT IBIAS VSTACK1 VSTACK2 VSS

* stack, 480 um at the top two levels: 2.3 V swing into 60 ohm needs about 80 mA peak with a low knee
* The bottom device is 0.25 um long, so that its current follows its 1.1 V drain about as little
* as the replica's follows its 0.75 V. At 0.15 um the stack ran at 1.07 to 1.75 times the
* replica's ratio over the corners, and at 0.3 um its gain expanded enough to cost 3 dB of IMD3.
* 600 um keeps most of the 480 um short device's gate drive.
xm1 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=0.25 nf=144 ad=87.0 as=88.2 pd=641.8 ps=650.7
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
xm3 OUT g3 d2 d2 sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4

* deep n-well pockets tied to each drain, diodes to the substrate
* The kit's p-well to deep n-well diode is left out: its model stalls ngspice's time step.
* That junction sits across each device's drain and source, beside the drain junction.
* 730 um2 and 154 um each, estimated from 96 fingers at 0.63 um pitch inside a 3 um ring, and
* 1060 um2 and 228 um for the bottom device's 144 fingers at 0.68 um pitch
xp1s VSS d1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1060 perim=228
xp2s VSS d2 sky130_fd_pr__model__parasitic__diode_ps2dn area=730 perim=154
xp3s VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=730 perim=154

* stack gate caps
* 1.6 pF holds the middle gate stiff, so that the bottom device, which has the least headroom at
* ss_hot and the most DC at ff, takes less than a third of the swing. 0.25 pF lets the top gate
* follow its source.
xc2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xc3 g3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr2 VSTACK1 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=19
xr3 VSTACK2 g3 VSS sky130_fd_pr__res_high_po w=0.35 l=19

* drain-source Miller caps
xcm2 d2 d1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm3 OUT d2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* off-state bleed
* With the stack off, d1 floats up to about the first tap, 2.2 to 2.25 V at 3.6 V. 93 kohm pulls
* it to 1.7 to 1.8 V in LP and OFF and costs 12 uA in HP.
xrbl d1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* input coupling, 4 pF
xcin IN g1 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* bias replica, 1:72, two fingers of the bottom device
* 57 uA sets about 4.7 mA at tt, class AB just deep enough that the slow corners' expansion
* leaves IMD3 under -29 dBc
xmr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8.33 l=0.25 nf=2 ad=1.21 as=2.42 pd=8.91 ps=17.83
xcr IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrb IBIAS g1 VSS sky130_fd_pr__res_high_po w=1 l=28

.ends pa_main
