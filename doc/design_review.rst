Design review findings
======================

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
     - bypass_load sweeps 1 dB steps through P1dB only, after two small-signal steps.
     - CPU times in the CI log.
     - fixed for bypass_load; model open
   * - 10
     - With the off channel lifted to VDDL, S1's gates see up to 2.35 V under the HP swing.
     - serious
     - Off channel at VDDL/2.
     - hp_stress prints switch_vgs_peak_v.
     - fixed
   * - 11
     - A self-test started from OFF samples OFF about 0.8 us after EN_REF rises, before the
       reference may have settled, and LP before the LP leg and detector have.
     - serious
     - When TEST finds EN_REF low, pa_ctrl waits 40 clocks (2 us) before the OFF dwell.
     - selftest runs a test from OFF as well as from HP; tests/pa_ctrl_tb.sv checks the wait.
     - fixed
   * - 12
     - A one-clock break is shorter than a 400 ns switch turn-off, so S1 and S2 can conduct
       together while S1_ON and S2_ON never overlap.
     - serious
     - The break is 8 clocks (400 ns).
     - tone at every corner prints arm_overlap_ns from the S1 and S2 gates (project row
       arm_overlap); tests/pa_ctrl_tb.sv checks the 8 clocks.
     - fixed
   * - 13
     - A signed model P1dB error passes however low the model reads.
     - serious
     - hp_p1db_error_db and lp_p1db_error_db are absolute differences.
     - the model bench's script tests, with the model 2 dB high and 2 dB low.
     - open (model not built)
   * - 14
     - Switch devices with p-wells tied to their sources forward-bias a drain junction when the
       HP swing across an off device exceeds 0.6 V.
     - serious
     - S1 and S2 p-wells float on 50 kohm to VSS, so the off channel at VDDL/2 keeps every
       junction reversed.
     - hp_stress (switch_vgs_peak_v, vds_peak_v).
     - fixed
   * - 15
     - The kit's p-well to deep n-well diode model stalls ngspice's time step, so no chip bench
       could finish.
     - minor
     - That diode is left out of the schematics (it lies across each device's drain and source,
       beside the drain junction); the deep n-well to substrate diodes stay.
     - every bench; noted in each cell.
     - accepted
   * - 16
     - The chip with its co-simulated logic costs several milliseconds a time point, so a power
       sweep on pa_chip took over 4 minutes.
     - minor
     - Sweeps, stress, bias_startup, bypass_load and sparams run pa_core with each control pin
       held by its own kit buf_2, since no logic acts during them; tone, selftest and lp_idle run
       pa_chip. The threshold bench runs the detector and comparator alone, with RFOUT driven
       through 50 ohm.
     - CPU times in the CI log; selftest still takes 7 to 9 minutes a run.
     - changed bench plan
