Design review findings
======================

First review of the plan
------------------------

The plan was read by reviewers who had no part in it, each working concrete cases through it by
hand. The table keeps every fault that they could show, with its fix and the run or test that
covers it. Runs are ``signoff run signoff/pa.toml`` benches; rows named in the last column are in
signoff/pa.limits.toml or signoff/pa.toml. A status of *open* means the covering run is not built
yet and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A 40 to 50 ohm main-stage load gives too little swing for 25 % PAE at 3.6 V.
     - serious
     - Main stage loaded by about 60 ohm through an L-match (70 ohm in the plan, lowered to hold
       P1dB at the fast corners, see the failure notes), deep class AB.
     - hp_sweep at every corner (hp_pae, hp_p1db); hp_sweep prints drain_swing_v_p1db.
     - fixed
   * - 2
     - A 2-stack on VDD overstresses one device.
     - serious
     - Driver and bypass stage on VDDM; Z_BP about 180 ohm.
     - hp_stress at ff_cold and ff_hot (hp_vds_peak); it also prints lp_vds_peak_v.
     - fixed
   * - 3
     - No corner ran 3.6 V at 85 C.
     - serious
     - Corner ff_hot.
     - every row at ff_hot.
     - fixed
   * - 4
     - The self-test sampled before the bias settled, and the reference restarted at every state.
     - serious
     - EN_REF held through the test and every break; 16-clock dwell; legs settle in 400 ns.
     - selftest (function, function_mismatch); bias_startup prints the worse of power-up and
       re-enable.
     - fixed
   * - 5
     - IB_DET came from a reference that is off in OFF, so PASS[0] failed when the test started
       in HP.
     - serious
     - IB_DET follows DET_EN with the reference on; the hold node discharges within the dwell.
     - selftest raises TEST from HP.
     - fixed
   * - 6
     - A threshold pair at VSS carries no current, and a pfet pair shifts the threshold.
     - serious
     - Two equal nfet pairs; the bench sets VTHP and VTHN at the replica follower's level.
     - threshold (threshold_error_db, stretch row threshold_error); selftest.
     - fixed
   * - 7
     - A minimum follower pair has an offset comparable to the threshold step.
     - minor
     - Follower and comparator pairs of 16 um2 or more; 10 sigma under the step.
     - function_mismatch, 8 samples.
     - fixed
   * - 8
     - pass_bits read as a number lets 011 and 100 pass a bar of 3.
     - minor
     - pass_bits counts set bits after DONE, 0 without DONE.
     - tests/test_pass_bits.py (011, 110, DONE low).
     - fixed
   * - 9
     - bypass_load and model ran over their CPU budgets.
     - minor
     - bypass_load sweeps 1 dB steps through P1dB only, after two small-signal steps. The model
       bench runs its coarse sweeps in one ngspice run and its fine sweeps, 0.25 dB steps within
       2 dB of each coarse P1dB, in a second, so the kit's models load twice a corner.
     - run times of each bench, from the run folders of a CI run (build/signoff/pa/spec).
     - fixed


Found while building the first cut
----------------------------------

These faults were found in the first build's own runs and reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - With the off channel lifted to VDDL, S1's gates see up to 2.35 V under the HP swing.
     - serious
     - Off channel at VDDL/2.
     - hp_stress prints switch_vgs_peak_v.
     - fixed
   * - B2
     - A self-test started from OFF samples OFF about 0.8 us after EN_REF rises, before the
       reference may have settled, and LP before the LP leg and detector have.
     - serious
     - When TEST finds EN_REF low, pa_ctrl waits 40 clocks (2 us) before the OFF dwell.
     - selftest runs a test from OFF as well as from HP; tests/pa_ctrl_tb.sv checks the wait.
     - fixed
   * - B3
     - A one-clock break is shorter than a 400 ns switch turn-off, so S1 and S2 can conduct
       together while S1_ON and S2_ON never overlap.
     - serious
     - The break is 8 clocks (400 ns).
     - tone at every corner prints arm_overlap_ns from the S1 and S2 gates (project row
       arm_overlap); tests/pa_ctrl_tb.sv checks the 8 clocks.
     - fixed
   * - B4
     - A signed model P1dB error passes however low the model reads.
     - serious
     - hp_p1db_error_db and lp_p1db_error_db are absolute differences.
     - tests/test_model_measure.py runs the model in Icarus with its table 2 dB high and 2 dB
       low against the same stage's fine sweep, and both read 2.0 dB, over the 0.5 dB bar.
     - fixed
   * - B5
     - Switch devices with p-wells tied to their sources forward-bias a drain junction when the
       HP swing across an off device exceeds 0.6 V.
     - serious
     - S1 and S2 p-wells float on 50 kohm to VSS, so the off channel at VDDL/2 keeps every
       junction reversed.
     - hp_stress (switch_vgs_peak_v, vds_peak_v).
     - fixed
   * - B6
     - The kit's p-well to deep n-well diode model stalls ngspice's time step, so no chip bench
       could finish.
     - minor
     - That diode is left out of the schematics (it lies across each device's drain and source,
       beside the drain junction). The deep n-well to substrate diodes stay in the schematic
       cells, and the drawn LP core carries Magic's extracted well capacitance in their place.
     - every bench; noted in each cell.
     - accepted
   * - B7
     - The chip with its co-simulated logic costs several milliseconds a time point, so a power
       sweep on pa_chip took over 4 minutes.
     - minor
     - Sweeps, stress, bias_startup, bypass_load and sparams run pa_core with each control pin
       held by its own kit buf_2, since no logic acts during them; tone, selftest and lp_idle run
       pa_chip. The threshold bench runs the detector and comparator alone, with RFOUT driven
       through 50 ohm.
     - run times from the run folders of a CI run; selftest still takes 3 to 3.5 minutes a run
       (CI run, every corner), over its 2-minute budget.
     - changed bench plan


Review of the changed plan, after the first build
-------------------------------------------------

The first build was read as netlists and waveforms, with a few cases simulated on a scratch copy,
and the changed plan (corner-flat main bias, 8-clock break, two_tone bench, drawn LP core) was
read by one fresh reviewer. The findings keep the review's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 10
     - The main stack's replica sat at Vds = Vgs while the 0.15 um bottom device sat near
       1.1 V, so the stack's quiescent current ran from 2.7 mA (ss_cold) to 6.9 mA (ff_cold)
       against 4.1 mA, the gain expanded at the slow corners and sagged at the fast ones, and
       HP P1dB read 11.9 dBm at ff_cold.
     - serious
     - Bottom device and replica at 0.25 um (600 um), so that the stack holds the replica's
       ratio within about 5 %. The HP legs add a Vgs/R current that falls with temperature to
       the reference copy. VDD draws 5.0 mA at tt and 4.2 to 6.3 mA over the corners, 17 % below
       to 24 % above typical (bias_startup, every corner). The budget's 20 % is missed at both
       fast corners, which the resistor corners set. ff_hot draws 6.3 mA against 7.2 mA in the
       first build. HP P1dB is 15.2 dBm or more at every corner (hp_sweep). The main leg later
       moved to its own resistor-free reference, with 4.15 to 5.72 mA against 4.69 mA at tt
       (finding R1).
     - hp_sweep at every corner (hp_p1db, hp_pae, gain deviation at 5 and 11 dBm);
       bias_startup prints vdd_ma and vddm_ma; hp_idle_mismatch (8 samples, sigma over mean).
     - fixed
   * - 11
     - Two tones on transistors gave IMD3 of -29.4 dBc at ss_hot and -27.6 dBc at ss_cold
       against the -28 dBc row, and a bias judged on P1dB alone could lose the margin.
     - serious
     - two_tone bench on pa_core at every corner, HP at 5 dBm and LP at -5 dBm per tone out.
       The main stack's class AB was made shallower (1:72 at 61 uA) once two_tone showed
       -25.3 dBc at ss_hot with the first flat bias. The worst is now -29.9 dBc (HP) and
       -31.2 dBc (LP), both at ss_hot (two_tone, every corner).
     - two_tone (project rows hp_imd3_transistor, lp_imd3_transistor); the model's reference.
     - fixed
   * - 12
     - With a flat bias the fast corners compress by voltage near 18 dBm, where three devices
       share 3.6 V plus 3 V of swing, and the bottom device already took 2.02 of 5.4 V.
     - serious
     - Middle gate cap 1.1 to 1.6 pF, so that the bottom device takes less of the swing, and
       stack taps at 0.93 and 0.61 of VDD, which give it the most DC. A 93 kohm bleed holds the
       off stack's middle node near 1.7 V in LP and OFF. The fast corners' P1dB is 16.2 and
       17.9 dBm, where the worst RF device reaches 2.09 V (hp_stress, ff_cold and ff_hot).
     - hp_stress at ff_cold and ff_hot (hp_vds_peak), with rf_vds_peak_v and drain_swing_v.
     - fixed
   * - 13
     - hp_vds_peak read the VDDL bound (1.95 V) and was taken at the corner's own P1dB,
       12.1 dBm at ff_cold, below the row's 14 dBm.
     - serious
     - hp_stress takes its figures at the larger of P1dB and 14 dBm, and prints the RF devices'
       own peak beside the bound.
     - hp_stress (stress_pout_dbm, rf_vds_peak_v); tests/test_sweep.py for the interpolation.
     - fixed
   * - 14
     - Magic writes a device for every gate finger, so the drawn core would slow every bench
       that carries the bypass branch.
     - serious
     - The benches simulate Magic's extraction with its fingers merged (tools/merge_fingers.py),
       which keeps every extracted capacitor. lp_sweep at tt took 279 s finger by finger and
       82 s merged, against 79 s on the schematic, with the same figures.
     - lpcore.toml (lvs, pex); run times from the run folders of a CI run (lp_sweep 38 to
       41 s a corner); tests/test_merge_fingers.py.
     - fixed
   * - 15
     - The bottom bypass pocket's diode sat on b1, an internal node, so it could not move to
       pa_bypass, while Magic already extracts each deep n-well's capacitance.
     - minor
     - The drawn cell's pocket diodes are dropped. Magic writes the pocket junction as a
       capacitor (about 25 fF on b1 and 23 fF on BYP_DRAIN, against 45 to 66 fF for the kit's
       diode over 1.8 to 0 V). pa_lpcore's ports include VDDL.
     - lvs of lpcore.toml; the extracted netlist's capacitance on b1 and BYP_DRAIN.
     - fixed
   * - 16
     - A 20 % window on quiescent current cannot also hold gain within 3 dB, and each 0.1 mA
       more at ff_hot costs about 0.12 points of PAE.
     - minor
     - The gain spread is printed (23.9 to 26.9 dB). ff_hot's VDD current fell from 7.2 to
       6.3 mA, and its PAE at 13 dBm rose from 26.1 to 27.3 % (hp_sweep, bias_startup).
     - hp_sweep gain and PAE at every corner.
     - fixed
   * - 17
     - HP input return loss is -6.3 to -7.1 dB at 900 MHz and the shunt-L output match passes
       the second harmonic at about -13 dBc.
     - minor
     - sparams prints hp_s11_db and lp_s11_db, and hp_sweep prints h2_dbc and h3_dbc at
       13 dBm. HP S11 is -7.8 to -9.1 dB with the new bottom device. H2 is -9.7 to -10.9 dBc at
       13 dBm output (hp_sweep, every corner). The input was later matched (finding 24), and the
       harmonics became project rows, which stand pending (finding 19).
     - sparams (hp_s11), hp_sweep (hp_h2, hp_h3).
     - input fixed, harmonics open


Found while building the model, logic and flow
----------------------------------------------

These were found while the model, the logic bench, the reset test and the flow were built and
run, and are reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - The older RTL bench never raised TEST during a break. A slip that takes a test's start
       only outside a break (``start && !breaking``) loses a TEST raised while MODE changes, so
       no test runs and DONE never rises, and that bench passed it.
     - serious
     - The logic bench raises TEST in three kinds of break, from OFF, LP and HP, and with MODE
       changed during the test.
     - logic (logic_bench); planted fault test_lost_in_break.
     - fixed
   * - M2
     - The plan says EN_REF stays high whenever MODE is not OFF or TEST is high. pa_ctrl takes
       TEST as a request, so with MODE at OFF and TEST still high after DONE, EN_REF falls one
       clock after DONE.
     - minor
     - None to the RTL. No block needs the reference in OFF once the test is done, and the next
       rising TEST raises EN_REF again. The logic bench holds EN_REF to the RTL's rule, high
       through every break and test and whenever MODE is LP or HP.
     - logic (logic_bench).
     - accepted
   * - M3
     - A test raised less than 40 clocks after EN_REF rose (just after MODE left OFF) also waits
       until 40 clocks after that rise, not only a test that finds EN_REF low.
     - minor
     - None. The wait gives the reference its full settling time in both cases. The logic bench
       checks that the OFF decision comes at least 56 clocks after EN_REF rose, and that a
       test from a settled reference does not wait.
     - logic (logic_bench).
     - accepted
   * - M4
     - With a stage that never compresses, the model bench stopped without a figure, so a
       planted bias fault read "not measured" on every model row instead of the IMD3 that
       shows it.
     - minor
     - The bench leaves out only the figures that the data can't give and says why. It exits
       non-zero when a simulation fails or a file can't be read.
     - model; planted fault main_bias_mirror_tenth (hp_imd3).
     - fixed
   * - M5
     - The macro draws about 0.3 mA in OFF (88 uA from VDD, 40 uA from VDDM and 194 uA from
       VDDL at tt, model bench). The stack-gate dividers on VDD and VDDM have no power-down, and
       both switch arms' channel dividers on VDDL conduct while their arms are off.
     - minor
     - None yet. No row bounds the OFF current, and the datasheet prints it at every corner.
     - model (off_idle_ua).
     - open (printed, not improved)


Review of the changed HP bias
-----------------------------

Run at corners that cross the passives against the transistors, HP P1dB fell to 12.6 dBm because
the main stack's bias followed the poly sheet resistance (see the failure notes). The main leg of
pa_bias now comes from its own resistor-free self-cascode loop, with its own power-down and
start-up, while the driver's leg is unchanged. One fresh reviewer read the change with only the
requirements, the plan and the changed block, and worked its cases by hand and in scratch
operating-point and transient decks at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The main stack idles 21.9 % above typical at ff_cold (5.66 against 4.64 mA), past the
       plan's 20 %. IB_MAIN itself is 16 % high there, from process, temperature and VDDL in
       about equal parts; the shift device's drain follows VDDL and gives most of the VDDL part.
     - serious
     - None yet. The old bias was 24 % high at ff_hot. A cascode that holds the shift device's
       drain away from VDDL gave 18.6 % in the reviewer's emulation and is not built.
     - bias_startup prints vdd_ma at every corner.
     - open (budget missed by 2 points)
   * - R2
     - The start-up kick let go while the shift device's 3 pF gate was still low, so IB_MAIN
       fell back to a few uA and regrew slowly. It settled in 450 to 500 ns at the slow corners,
       past the 400 ns that the self-test's dwell allows each leg.
     - serious
     - The kick is sensed on scm_h, the shift device's gate, instead of scm_g. The reviewer's
       decks then settled the loop in 163 to 235 ns and the stack in 358 to 440 ns.
     - bias_startup (settle_us, the worse of power-up and re-enable); selftest.
     - fixed
   * - R3
     - The mismatch margin is thin. In a 40-sample run at tt the stack current's sigma over mean
       was 0.053, and one of five 8-sample groups read 0.070 against the project's 0.067. The
       loop's lvt pfets give most of the loop's share.
     - minor
     - None. The row's own 8 fixed-seed samples read 0.060 (bias_startup, tt). Four times the
       pfet area or standard-threshold pfets would cut the loop's share.
     - hp_idle_mismatch (8 samples).
     - accepted


Review of the plan beyond the specification
-------------------------------------------

The built specification was read as netlists, benches and documents and run whole from a clean
clone, and the changed plan (HP output network, HP input, off state, drawn HP stages and remaining
blocks, CPU budget) was read by one fresh reviewer. The findings keep the review's own numbers.
Findings 20, 21 and 23 belong to the off state, which is not built yet, except the comparator's
clock gate of finding 21, which came first because it also cuts the run time of every pa_chip
bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 18
     - CI took 54 minutes and 312 CPU-minutes on 8 cores, 185 of them in the 13 selftest runs.
     - serious
     - The RF decks use KLU, device bypass at a tighter reltol where it moved no figure, 40 ps
       steps in the HP sweeps and shorter small-signal steps, each checked against the old deck
       figure by figure. The comparator rests while DET_EN is low. The selftest pulses the
       tester's tone as finding 27 allows and takes its clock from a squared sine without
       breakpoints, which took it from 93,000 to 51,000 time points and from 459 to about 250 s
       at tt. Its tone must still cover the OFF dwell of the test from HP and about 400 ns before
       each of five decisions, so it stays over its share at about 4.2 to 5.4 times hp_sweep's CPU
       after three recorded levers (doc/bench_cpu.rst).
     - CPU of every deck and fault from a clean-clone CI run (README, doc/bench_cpu.rst). At
       d234b33 CI took 1,393 s and 133 CPU-minutes on 8 cores, the 13 selftest runs 60.5 of them,
       and the selftest 294 s at tt against 59 s for hp_sweep.
     - CI within budget, selftest over its share
   * - 19
     - A second-harmonic trap puts the drain's whole fundamental swing on top of VDD, so the
       worst device at ff_hot would rise from 2.15 V to about 2.35 V.
     - serious
     - A trap and low-pass network was built and the stack rebalanced for a sinusoidal drain
       (taps, gate caps, load line, about 40 combinations). It held H2 at -31.0 dBc or less, but
       the worst device reached 2.24 V at both fast corners while ss_hot's P1dB fell to 14.3 dBm
       (doc/failures.rst). The first shunt-L, series-C match stays (finding 25), and the
       datasheet gives the harmonic levels that a radio's own filter must take down.
     - hp_stress at ff_cold and ff_hot (hp_vds_peak); project rows hp_h2 and hp_h3 (hp_sweep,
       pending with the first match's figures and the trap's as the best reached).
     - open (first match kept)
   * - 20
     - The OFF current's account missed the 93 kohm bleed, and a single always-on divider small
       enough for 5 uA settles the lower tap in about 5 us.
     - serious
     - Not built yet: switched dividers and bleed with a 5 Mohm keeper.
     - off_idle, bias_startup (re-enable from OFF), when built.
     - open
   * - 21
     - With CLK running in OFF, the comparator's input pairs precharge about 50 fF a cycle and
       pa_ctrl's flops draw about 5 uA.
     - serious
     - The comparator's first clock stage is a NAND with DET_EN, so the latch rests precharged
       and CMP holds while the detector is off. pa_ctrl's clock gate is not built yet.
     - threshold, selftest and tone at every corner; off_idle and the flow's power report when
       the off state is built.
     - open (comparator done)
   * - 22
     - The plan's per-deck limits summed to about 165 CPU-minutes before any drawn cell's
       configuration, against 160.
     - serious
     - The architecture's CPU table gives each deck a share, 148 CPU-minutes in all with the
       planned limiter's rows. The decks were cut as in finding 18, and each fault runs on the
       bench that catches it (hp_sweep, the model, the logic bench and LVS).
     - CPU of every deck and fault from a clean-clone CI run (README, doc/bench_cpu.rst): 133
       CPU-minutes at d234b33, with the selftest, the model, two_tone and bypass_load over their
       shares and no drawn HP cell yet.
     - met for now
   * - 23
     - An OFF row on every device can never pass, because the trap and DC-block capacitors and
       the pocket diodes see up to 3.6 V in OFF.
     - minor
     - The row will bound transistors' terminal pairs only.
     - off_idle, when built.
     - open
   * - 24
     - The HP input returned -7.8 dB at ff_cold, and the 150 ohm termination that holds K below
       500 MHz at the fast corners limits any retune.
     - minor
     - A series 7.4 nH inductor between the switch's HP throw and the driver tunes out the
       input's 42 ohm of capacitive reactance, and the driver's feedback resistor falls from 607
       to 520 ohm, which restores the HP IMD3 that the matched source cost. The termination
       stays.
     - sparams (project row hp_s11, hp_k and hp_delta at every corner).
     - fixed

Review of the first landing beyond the specification
----------------------------------------------------

933eeb7 was run whole from a clean clone. An absorber network for the harmonics and the plan's
CPU table were then read by one fresh reviewer, who worked them by hand and simulated nothing.
The findings keep the review's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 25
     - An absorber resonant at 2f0 at the drain, with a series blocking tank and a low-pass
       section, detunes with the MIM spread (H2 near -28 dBc at ss and ff), moves the drain's 2f0
       termination far enough to cost about 2.5 dB of P1dB at ss_hot, and loads RFOUT in LP with
       4 to 9 mS of loss, which takes LP IMD3 at ss_hot near -27.9 dBc.
     - serious
     - The first match stays. A later network is taken only when it shows, before any HP sweep,
       a 2f0 and 3f0 termination at the drain within about 20 % of the first match's at all five
       corners and an LP-state admittance at RFOUT within 2 mS of loss and 18 mS in all, and
       then passes hp_sweep, hp_stress, two_tone and lp_sweep at all five corners.
     - hp_sweep (h2_dbc and h3_dbc at every corner, project rows hp_h2 and hp_h3, pending).
     - open (first match kept)
   * - 26
     - The CPU table gave all planted faults 15 CPU-minutes, but main_bias_mirror_tenth reruns
       the model at all five corners, about 28 CPU-minutes on its own, with the model at 5.7
       CPU-minutes a corner.
     - serious
     - The table carries that fault as five model runs, and the model is held to 3 CPU-minutes a
       run. One deck a run, whole carrier cycles a step and device bypass took the model from
       249,686 to 203,474 iterations at tt, and it took 204 to 217 s a corner in CI at d234b33,
       the fault 129 to 144 s a corner, because its HP gain never compresses and no HP fine
       sweep runs.
     - CPU of the model and of each fault from a clean-clone CI run (README).
     - model over its share
   * - 27
     - A tone gated to short windows would make the OFF decision of the test from HP easier,
       because the hold node would start that dwell without the HP level.
     - minor
     - The tone stays on from 150 ns before the test from HP through its OFF decision, and before
       every other decision it comes on 355 ns ahead of the comparator's latch, more than twice
       the longest time that VDET - VREF takes to come within 2 % of its steady-tone level (160 ns,
       LP at tt). At tt and ss_cold every decision read within 0.6 % of a run with the tone on
       through each test, and the deck checks every window from DONE.
     - selftest (function and function_mismatch, the six detector levels), doc/bench_cpu.rst.
     - fixed
   * - 33
     - Pin and timing tables lacked the tester's tone and threshold, TEST's shortest pulse, and
       HP's settling before TEST to DONE.
     - minor
     - Stated in datasheet and README.
     - selftest, logic; pulse and settling read from pa_ctrl, untested.
     - fixed

The plan then gained a drain swing limiter for load mismatch, read by one fresh reviewer by hand.
Its five findings bound the limiter's trip window (28, 29), the loop's measurement in transient
with the carrier on (30), a release as fast as the attack (31) and EN_HP raised at the start of
the break (32). The limiter is planned after the off state and is not built, so they stand open
with its rows in signoff/pending.
