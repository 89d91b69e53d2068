* caystack input SPDT, single-stack series-shunt
.subckt pa_spdt RFIN HP_OUT LP_OUT SEL_HP SEL_LP VDDL VSS

* HP throw
* 150 um series: about 4 ohm on; 40 um shunt grounds the idle throw
xsh RFIN gsh HP_OUT VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xph HP_OUT gph VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xrsh SEL_HP gsh VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrph nsel_hp gph VSS sky130_fd_pr__res_high_po w=0.35 l=19

* LP throw
xsl RFIN gsl LP_OUT VSS sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xpl LP_OUT gpl VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xrsl SEL_LP gsl VSS sky130_fd_pr__res_high_po w=0.35 l=19
xrpl nsel_lp gpl VSS sky130_fd_pr__res_high_po w=0.35 l=19

* channel bias to 0 V
xrch HP_OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
xrcl LP_OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48

* local complements
xih nsel_hp SEL_HP VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh nsel_hp SEL_HP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xil nsel_lp SEL_LP VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl nsel_lp SEL_LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* deep n-well pockets on VDDL with p-wells on VSS, diodes to the substrate
* 250 um2 and 70 um for a series device, 70 um2 and 35 um for a shunt device
xpss VSS VDDL sky130_fd_pr__model__parasitic__diode_ps2dn area=640 perim=210

.ends pa_spdt
