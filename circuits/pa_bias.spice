* caystack bias: constant-gm reference with start-up and four switched current legs
.subckt pa_bias EN_REF EN_HP EN_LP DET_EN IB_DRV IB_MAIN IB_BYP IB_DET VDDL VSS

* reference enable complement
xp_ref_inv en_ref_n EN_REF VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_ref_inv en_ref_n EN_REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leg enables
* Each leg also needs EN_REF high. The NAND output clamps the leg's pin and its complement
* closes the leg's switch, so a leg is off whichever of its two enables is low.
* minimum nfets; pfets at 0.25 um, as the off leakage of a 0.15 um pfet would set the
* OFF current at ff_hot
xp_hp_nand_a hp_off EN_REF VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_hp_nand_b hp_off EN_HP VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_hp_nand_a hp_off EN_REF hp_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_hp_nand_b hp_mid EN_HP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_hp_inv hp_on hp_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_hp_inv hp_on hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp_lp_nand_a lp_off EN_REF VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_lp_nand_b lp_off EN_LP VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_lp_nand_a lp_off EN_REF lp_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_lp_nand_b lp_mid EN_LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_lp_inv lp_on lp_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_lp_inv lp_on lp_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp_det_nand_a det_off EN_REF VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_det_nand_b det_off DET_EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_det_nand_a det_off EN_REF det_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_det_nand_b det_mid DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_det_inv det_on det_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_det_inv det_on det_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm core
* Every nfet that carries a copy of the reference is a self-cascoded pair with one gate: the
* top device, eight times the bottom's W/L, holds the bottom's drain nearly still. The gm pair
* then keeps its ratio at 1.6 V, where its drain sits only a few tenths above VSS.
* 4 um fingers throughout, K = 4 between the two sides
xn_diode_bottom diode_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn_diode_top nbias nbias diode_mid VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xn_gm_bottom gm_mid nbias rtop VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xn_gm_top pgate nbias gm_mid VSS sky130_fd_pr__nfet_01v8 w=256 l=1 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12
* length sets the 20 uA reference at tt
xr_gm rtop VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15.8
* wide 2 um pfets: low VSG leaves the gm pair its headroom at ss_cold
xp_mirror nbias pgate VDDL VDDL sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xp_diode pgate pgate VDDL VDDL sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* power-down
* small switches, idle while running
xp_park pgate EN_REF VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_park nbias en_ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* The weak pfet lifts kick whenever nbias is too low for the sense nfet to hold it down, and
* kick then drags pgate low so that the mirror forces current into the core. This acts at DC,
* so no supply ramp can leave the core at zero current. Running, it costs only the weak
* pfet's current.
* 0.42/20 pull-up, far weaker than the 4/0.5 sense nfet at the running nbias
xp_kick kick en_ref_n VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_sense kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_kick_park kick en_ref_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_kick pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HP legs
* The reference alone runs from 34 uA at ss_cold to 71 uA at ff_hot, because constant gm follows
* 1/R^2 and the mobility. We add a Vgs/R current, which falls with temperature, to a copy of it in
* one lvt pfet diode, and the driver's pin mirrors the sum. The lvt diode leaves the follower below
* it 0.3 V of drain at ss_cold. The main pin has its own reference below.
xn_hp_bottom hp_copy_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_hp_top hp_drain nbias hp_copy_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xn_hp_switch hp_gate hp_on hp_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA copy plus 15.6 uA of Vgs/R at tt
xp_hp_diode hp_gate hp_gate VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp_hp_park hp_gate hp_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Vgs/R current
* A 10 uA copy lifts two wide lvt diodes to about two of their Vgs. The narrow lvt follower drops
* less than one, so about 0.33 V sits across xr_ctat. The wide diodes run in weak inversion, where
* Vgs falls fastest with temperature.
xn_ctat_bottom ctat_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ctat_top ctat_drain nbias ctat_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xn_ctat_switch ctat_gate hp_on ctat_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ctat_diode ctat_gate ctat_gate VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_ctat_park ctat_gate hp_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ctat_source ctat_top ctat_gate VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_ctat_upper ctat_top ctat_top ctat_lower VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xn_ctat_lower ctat_lower ctat_lower VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xn_ctat_follower hp_gate ctat_top ctat_source VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_ctat ctat_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
xn_ctat_clamp ctat_top hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HP main reference
* No resistor sets the main leg, so its current does not follow the sheet resistance. At equal
* currents the diode and the eight times wider shift device put about 3 U_T across the bottom
* device of a self-cascode, and the loop settles where that drop meets the self-cascode's
* inversion level. The current is then a multiple of the nfets' specific current (mu Cox U_T^2
* W/L), which moves little with temperature. With the main leg on the sum above, the stack drew
* 6.0 mA at 85 C with low resistors against 4.2 mA with high ones, and HP P1dB fell to 12.6 dBm.
xp_scm_a scm_g scm_pg VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp_scm_b scm_pg scm_pg VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp_scm_c scm_h scm_pg VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xn_scm_top scm_g scm_g scm_x VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xn_scm_bottom scm_x scm_g VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xn_scm_shift scm_pg scm_h scm_x VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=80 ad=92.8 as=92.8 pd=686.4 ps=686.4
xn_scm_diode scm_h scm_h VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* main reference power-down
xp_scm_park scm_pg hp_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_scm_park_gate scm_g hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_scm_park_diode scm_h hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main reference start-up, as for the constant-gm core
* The kick lets go only once scm_h is up. Sensed on scm_g, it let go while the shift device's
* 3 pF gate was still low, the loop fell back to a few uA and regrew slowly, and IB_MAIN took
* 450 to 500 ns to settle at the slow corners.
xp_scm_kick scm_kick hp_off VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_scm_sense scm_kick scm_h VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_scm_kick_park scm_kick hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_scm_kick scm_pg scm_kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HP outputs
* 3 times the main reference's branch for the main replica, 10.5 times the diode for the driver's
xp_main_out IB_MAIN scm_pg VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=12 ad=17.4 as=17.4 pd=127 ps=127
xn_main_clamp IB_MAIN hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_drive_out IB_DRV hp_gate VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=210 l=2 nf=42 ad=60.9 as=60.9 pd=444.36 ps=444.36
xn_drive_clamp IB_DRV hp_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass leg
* 10 uA unit copy, 1:2 mirror
xn_bypass_bottom bypass_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_bypass_top bypass_drain nbias bypass_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xn_bypass_switch bypass_gate lp_on bypass_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_bypass_diode bypass_gate bypass_gate VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_bypass_out IB_BYP bypass_gate VDDL VDDL sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xp_bypass_park bypass_gate lp_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_bypass_clamp IB_BYP lp_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector leg
* 10 uA unit copy, 1:1 mirror
xn_detect_bottom detect_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_detect_top detect_drain nbias detect_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xn_detect_switch detect_gate det_on detect_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_detect_diode detect_gate detect_gate VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_detect_out IB_DET detect_gate VDDL VDDL sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_detect_park detect_gate det_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_detect_clamp IB_DET det_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_bias
