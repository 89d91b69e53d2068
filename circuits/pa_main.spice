* caystack main stage, 3-stack
.subckt pa_main IN OUT IBIAS VSTACK1 VSTACK2 VSS

* stack, 480 um each: 2.3 V swing into 60 ohm needs about 80 mA peak with a low knee
xm1 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
xm2 d2 g2 d1 d1 sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
xm3 OUT g3 d2 d2 sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4

* deep n-well pockets tied to each drain, diodes to the substrate
* The kit's p-well to deep n-well diode is left out: its model stalls ngspice's time step.
* That junction sits across each device's drain and source, beside the drain junction.
* 730 um2 and 154 um each, estimated from 96 fingers at 0.63 um pitch inside a 3 um ring
xp1s VSS d1 sky130_fd_pr__model__parasitic__diode_ps2dn area=730 perim=154
xp2s VSS d2 sky130_fd_pr__model__parasitic__diode_ps2dn area=730 perim=154
xp3s VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=730 perim=154

* stack gate caps
* 1.1 pF and 0.25 pF split the drain swing about evenly over the three devices
xc2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xc3 g3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xr2 VSTACK1 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=19
xr3 VSTACK2 g3 VSS sky130_fd_pr__res_high_po w=0.35 l=19

* drain-source Miller caps
xcm2 d2 d1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcm3 OUT d2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input coupling, 4 pF
xcin IN g1 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* bias replica, 1:80
* 50 uA in 6 um: the stack's higher Vds lifts it to about 7 mA at tt, deep class AB
xmr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcr IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrb IBIAS g1 VSS sky130_fd_pr__res_high_po w=1 l=28

.ends pa_main
