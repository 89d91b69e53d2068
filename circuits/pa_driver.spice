* caystack driver, 2-stack on VDDM
.subckt pa_driver IN OUT IBIAS VSTACK VSS

* stack, 96 um each: about 3 mA class A, 25 mS at the bias point
xm1 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
xm2 OUT g2 d1 d1 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5

* deep n-well pockets tied to each drain, diodes to the substrate
* The kit's p-well to deep n-well diode is left out: its model stalls ngspice's time step.
* That junction sits across each device's drain and source, beside the drain junction.
* 180 um2 and 60 um each, estimated from 24 fingers at 0.63 um pitch inside a 3 um ring
xp1s VSS d1 sky130_fd_pr__model__parasitic__diode_ps2dn area=180 perim=60
xp2s VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=180 perim=60

* stack gate cap, 0.5 pF
xc2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xr2 VSTACK g2 VSS sky130_fd_pr__res_high_po w=0.35 l=19

* drain-source Miller cap
xcm2 OUT d1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* input termination
* 150 ohm to VSS swamps the negative input resistance that the feedback gives below 500 MHz at
* the fast corners
xrin IN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.445

* input coupling, 2 pF
xcin IN g1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* stability network: shunt feedback sets a resistive input near 50 ohm
* 520 ohm, down from 607, because the matched input lowers the source impedance at the gate and
* with it the feedback's loop gain. At 607 ohm the HP IMD3 lost 0.6 dB at ss_hot (two_tone),
* and 520 ohm restores it.
xrf OUT fb VSS sky130_fd_pr__res_high_po w=2.85 l=3.304
xcf fb g1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bias replica, 1:12, two fingers of the stack
* 270 uA sets about 3.0 mA in the stack at tt. A 1.28 um replica at 1:75 gave the driver's
* current a sigma of 20 % over mismatch.
xmr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcr IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xrb IBIAS g1 VSS sky130_fd_pr__res_high_po w=1.41 l=39.92

.ends pa_driver
