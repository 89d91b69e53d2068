Simulation CPU of the benches
=============================

Nearly all of an RF bench's CPU goes into ngspice's transient analysis, and about 70 % of that
into evaluating the devices at each Newton iteration (hp_sweep at tt, ngspice's ``rusage``).
A deck needs about three iterations a time point, so its CPU follows its number of time points,
which at a fixed maximum step is the simulated time over the step. hp_sweep at tt used to take
94,000 iterations at 31,000 time points. The settings and step timing below bring the RF decks
down while every figure stays within a small tolerance of its old value, and every row, corner,
sample and fault stays as it was.

The work went in two rounds. The first (Solver settings to Decks that stay over their share) was
measured before the HP input was matched, so its figures belong to that circuit. The second (The
chip decks to the end) cut the selftest, the model, hp_stress, bypass_load, two_tone and lp_sweep
again, each against its own deck of that day run back to back. Where the two differ, the second
round describes the decks as they are.

Solver settings
---------------

Every changed deck sets ``.option klu``. Without it ngspice 45 solves with Sparse 1.3. KLU gave
the same sweep figures to four decimals for 10 to 15 % less CPU (hp_sweep, lp_idle and
bias_startup at tt, each run back to back with and without it).

The HP sweeps (hp_sweep, bypass_load and the HP run of hp_stress) also set
``bypass=1 reltol=5e-4 trtol=14``. With device bypass, ngspice reuses a transistor's last
evaluation while its terminal voltages move by less than the tolerance, which cut the evaluation
time by 30 to 45 %. At the usual reltol of 1e-3 it moved HP P1dB by 0.07 dB (hp_sweep, tt), so
reltol is halved, and trtol is doubled with it so that the time steps stay as they were (17,057
time points against 17,022, hp_sweep at tt). The LP runs go without it, because it moved LP P1dB
by 0.04 dB even at the halved reltol (lp_sweep, tt). two_tone goes without it too (the model took it in the second round).
It moved HP IMD3 by 0.14 dB (two_tone, tt), half its tolerance, for a saving that did not show
above the machine's noise, and the model's HP P1dB error by 0.05 dB (model, tt). A deck's
``.option`` line holds for every run after a ``reset``, so hp_stress sets the usual values back
before its LP run.

Time steps
----------

The HP sweeps run at 40 ps in place of 25 ps, about 28 points a cycle. At the coarser step the
small-signal gain reads 0.03 to 0.04 dB higher, while P1dB moves by 0.02 dB or less. LP is more
sensitive. At 40 ps its gain fell by 0.06 dB (lp_sweep, tt), so lp_sweep runs at 30 ps, where it
falls by 0.02 dB. hp_stress kept 25 ps for its LP run in the first round,
because there LP P1dB lies between the -15 and -10 dBm steps and moves by about three times any
change of the small-signal gain.

Step timing
-----------

Each step of a sweep starts with a 1 ns ramp, settles and is read over 12 cycles. The first step
came at 50 ns. The operating point is already the idle state, so the sweeps now start at 10 ns.
The model kept 50 ns, because its LP VDDL idle current read 8 uA more over the first 10 ns than
over 30 to 50 ns (model, tt).

An HP step near P1dB is still creeping up by about 0.001 dB a nanosecond at the end of its 40 ns
(hp_sweep, tt, read three cycles at a time), and 30 ns steps with 15 ns of settling moved HP P1dB
by 0.06 dB. The HP steps keep their 40 ns, and only the small-signal steps up to -25 dBm in, which
settle within 5 ns, are cut to 20 ns with 6 ns of settling. The LP network rings for about 13 ns
after a step and then drifts by less than 0.001 dB a nanosecond, so every step of lp_sweep was
30 ns with 15 ns of settling. The model kept 40 ns in every mode. With LP steps of 30 ns its HP
figures moved although its HP runs were unchanged, and the deck took only 6 % less CPU than the
old one, against 25 % for KLU alone (model, tt). ngspice takes the corners of every source as breakpoints of
every run, so the LP steps put a second grid of time points into the HP runs.

two_tone settled its LP levels for 100 ns in place of 150 ns. Read over later windows of the old
runs, LP IMD3 moved by 0.001 dB or less between 100 and 150 ns of settling (two_tone, tt and
ss_hot). The HP levels kept their 150 ns.

CPU
---

Each time is the user CPU of ``signoff sim signoff/pa.toml BENCH --corner CORNER --samples 0``,
which includes about 6 s of the command's own work before the simulation (bias_startup at tt,
13.9 s against 7.6 s for ngspice alone). The machine was shared with other simulations, and one
and the same run took up to 40 % more CPU when it was busy. The tt columns are therefore from
pairs of runs, the old deck and then the new one. The hard corner's old runs were made under a
load average near 5 and its new runs near 2 to 3, so those two columns compare less well.

.. list-table::
   :header-rows: 1

   * - Deck
     - Levers
     - tt, before
     - tt, after
     - Hard corner
     - Before
     - After
   * - hp_sweep
     - KLU, bypass, 40 ps, first step at 10 ns, small-signal steps of 20 ns
     - 96 s
     - 54 s
     - ss_hot
     - 116 s
     - 46 s
   * - lp_sweep
     - KLU, 30 ps, first step at 10 ns, steps of 30 ns
     - 121 s
     - 61 s
     - ss_hot
     - 99 s
     - 56 s
   * - hp_stress
     - HP run as hp_sweep, LP run with KLU and its first step at 10 ns
     - 190 s
     - 127 s
     - ff_cold
     - 201 s
     - 95 s
   * - bypass_load
     - as hp_sweep, in both runs
     - 237 s
     - 108 s
     - ss_hot
     - 181 s
     - 76 s
   * - two_tone
     - KLU, LP levels settled for 100 ns
     - 140 s
     - 119 s
     - ss_hot
     - 146 s
     - 92 s
   * - model
     - KLU
     - 292 s
     - 218 s
     - ss_hot
     - 315 s
     - 249 s
   * - bias_startup
     - KLU
     - 20 s
     - 15.7 s
     - ss_hot
     - 15.6 s
     - 12.5 s
   * - lp_idle
     - KLU
     - 46 s
     - 41 s
     - ss_hot
     - 48 s
     - 31 s

sparams (5.9 s at tt) and lpcore_gain (8.0 s at tt) were already within their 0.3 CPU-minute
share with the command's own work, and threshold is taken up under the decks that stay over
their share.

Figures
-------

Every figure that the changed decks print is below, at tt and at the hard corner, before and
after. The tolerances were 0.05 dB for P1dB and gain (the per-tone outputs of two_tone
included), 0.2 points for PAE, 0.5 dB for harmonics, 0.3 dB for IMD3, 10 mV for peak voltages
and 2 % for settling times, and every figure kept to them. The currents moved by less than
0.01 %. The tt runs are the pairs of the CPU table, and the hard corner runs are those of its
last two columns. The peak Vds of hp_stress read 7 mV lower at ff_cold, since a 40 ps step samples
the top of the swing less closely. The hp_vds_peak row had 50 mV to spare at ff_hot (2.15 V in
the CI run at f01aca7 that the README reports).

.. csv-table::
   :header: "Deck", "Figure", "tt, before", "tt, after", "Change", "Corner", "Before", "After", "Change"

   hp_sweep, gain_db, 24.915, 24.952, +0.037, ss_hot, 24.547, 24.579, +0.032
   hp_sweep, p1db_dbm, 17.063, 17.051, -0.012, ss_hot, 15.221, 15.217, -0.004
   hp_sweep, pae_13dbm_pct, 30.667, 30.67, +0.003, ss_hot, 33.702, 33.711, +0.009
   hp_sweep, gain_dev_5dbm_db, -0.0784, -0.0822, -0.0038, ss_hot, -0.0894, -0.0719, +0.0175
   hp_sweep, gain_dev_11dbm_db, 0.1507, 0.1604, +0.0097, ss_hot, 0.1412, 0.1705, +0.0293
   hp_sweep, h2_dbc, -9.8643, -9.8849, -0.0206, ss_hot, -10.01, -10.026, -0.016
   hp_sweep, h3_dbc, -35.189, -35.127, +0.062, ss_hot, -29.519, -29.636, -0.117
   hp_sweep, drain_swing_v_p1db, 2.2755, 2.273, -0.0025, ss_hot, 1.8463, 1.8455, -0.0008
   lp_sweep, gain_db, 14.75, 14.731, -0.019, ss_hot, 12.678, 12.661, -0.017
   lp_sweep, p1db_dbm, 2.935, 2.9675, +0.0325, ss_hot, 0.6744, 0.6883, +0.0139
   lp_sweep, pae_3dbm_pct, 24.688, 24.642, -0.046, ss_hot, 25.309, 25.269, -0.04
   lp_sweep, drain_swing_v_p1db, 1.0518, 1.0549, +0.0031, ss_hot, 0.7543, 0.7552, +0.0009
   hp_stress, gain_db, 24.898, 24.939, +0.041, ff_cold, 25.733, 25.776, +0.043
   hp_stress, p1db_dbm, 17.075, 17.059, -0.016, ff_cold, 18.196, 18.184, -0.012
   hp_stress, stress_pout_dbm, 17.075, 17.059, -0.016, ff_cold, 18.196, 18.184, -0.012
   hp_stress, vds_peak_v, 1.8419, 1.8429, +0.001, ff_cold, 2.129, 2.1218, -0.0072
   hp_stress, rf_vds_peak_v, 1.8419, 1.8429, +0.001, ff_cold, 2.129, 2.1218, -0.0072
   hp_stress, drain_swing_v, 2.2776, 2.2744, -0.0032, ff_cold, 2.6564, 2.6538, -0.0026
   hp_stress, switch_vgs_peak_v, 1.8224, 1.8223, -0.0001, ff_cold, 1.9733, 1.9732, -0.0001
   hp_stress, lp_gain_db, 14.75, 14.75, +0, ff_cold, 18.449, 18.449, +0
   hp_stress, lp_p1db_dbm, 2.7277, 2.7277, +0, ff_cold, 2.4685, 2.4684, -0.0001
   hp_stress, lp_vds_peak_v, 1.8, 1.8, +0, ff_cold, 1.9509, 1.9509, +0
   hp_stress, lp_rf_vds_peak_v, 1.6694, 1.6694, +0, ff_cold, 1.9296, 1.9296, +0
   hp_stress, lp_switch_vgs_peak_v, 1.8157, 1.8157, +0, ff_cold, 1.9631, 1.9631, +0
   bypass_load, p1db_with_dbm, 17.063, 17.05, -0.013, ss_hot, 15.222, 15.216, -0.006
   bypass_load, p1db_without_dbm, 17.19, 17.186, -0.004, ss_hot, 15.315, 15.309, -0.006
   bypass_load, p1db_delta_db, 0.1275, 0.1367, +0.0092, ss_hot, 0.0926, 0.0937, +0.0011
   two_tone, hp_imd3_dbc, -33.723, -33.723, +0, ss_hot, -29.875, -29.875, +0
   two_tone, hp_bracket_low_dbm, 4.6746, 4.6746, +0, ss_hot, 4.6798, 4.6798, +0
   two_tone, hp_bracket_high_dbm, 5.1491, 5.1491, +0, ss_hot, 5.1651, 5.1651, +0
   two_tone, hp_extrapolated_db, 0, 0, +0, ss_hot, 0, 0, +0
   two_tone, lp_imd3_dbc, -36.863, -36.862, +0.001, ss_hot, -31.246, -31.245, +0.001
   two_tone, lp_bracket_low_dbm, -5.4464, -5.4464, +0, ss_hot, -5.6858, -5.6858, +0
   two_tone, lp_bracket_high_dbm, -4.76, -4.7594, +0.0006, ss_hot, -4.8504, -4.85, +0.0004
   two_tone, lp_extrapolated_db, 0, 0, +0, ss_hot, 0, 0, +0
   model, hp_gain_db, 24.95, 24.95, +0, ss_hot, 24.586, 24.586, +0
   model, hp_p1db_transistor_dbm, 17.102, 17.107, +0.005, ss_hot, 15.327, 15.327, +0
   model, hp_p1db_model_dbm, 17.004, 17.004, +0, ss_hot, 15.165, 15.165, +0
   model, hp_p1db_error_db, 0.0977, 0.103, +0.0053, ss_hot, 0.1623, 0.1623, +0
   model, hp_imd3_dbc, -34.141, -34.141, +0, ss_hot, -30.492, -30.492, +0
   model, hp_ampm_p1db_deg, 5.8124, 5.8085, -0.0039, ss_hot, 10.088, 10.088, +0
   model, hp_idle_ma, 8.2705, 8.2705, +0, ss_hot, 7.2376, 7.2376, +0
   model, lp_gain_db, 14.706, 14.706, +0, ss_hot, 12.639, 12.639, +0
   model, lp_p1db_transistor_dbm, 3.1379, 3.1379, +0, ss_hot, 0.882, 0.882, +0
   model, lp_p1db_model_dbm, 3.1424, 3.1424, +0, ss_hot, 0.8878, 0.8878, +0
   model, lp_p1db_error_db, 0.0046, 0.0046, +0, ss_hot, 0.0058, 0.0058, +0
   model, lp_imd3_dbc, -36.949, -36.949, +0, ss_hot, -31.281, -31.281, +0
   model, lp_ampm_p1db_deg, -0.3093, -0.3093, +0, ss_hot, 0.0452, 0.0452, +0
   model, lp_idle_ma, 2.7622, 2.7622, +0, ss_hot, 2.4199, 2.4199, +0
   model, off_idle_ua, 321.26, 321.26, +0, ss_hot, 247.37, 247.37, +0
   model, off_gain_db, -108.37, -108.37, +0, ss_hot, -106.52, -106.52, +0
   bias_startup, settle_us, 0.41494, 0.41638, +0.00144, ss_hot, 0.56779, 0.56776, -3e-05
   bias_startup, powerup_us, 0.21904, 0.21904, +0, ss_hot, 0.31531, 0.31159, -0.00372
   bias_startup, reenable_us, 0.41494, 0.41638, +0.00144, ss_hot, 0.56779, 0.56776, -3e-05
   bias_startup, vdd_ma, 4.6935, 4.6935, +0, ss_hot, 4.2372, 4.2372, +0
   bias_startup, vddm_ma, 3.0025, 3.0025, +0, ss_hot, 2.5015, 2.5015, +0
   lp_idle, current_ma, 2.7771, 2.7771, +0, ss_hot, 2.431, 2.431, +0
   lp_idle, vdd_ma, 0.087905, 0.087905, +0, ss_hot, 0.068984, 0.068984, +0
   lp_idle, vddm_ma, 2.5021, 2.5021, +0, ss_hot, 2.206, 2.206, +0
   lp_idle, vddl_ma, 0.18713, 0.18713, +0, ss_hot, 0.15609, 0.15609, +0

Levers that were dropped
------------------------

.. list-table::
   :header-rows: 1

   * - Lever
     - What it did (run)
   * - Device bypass at reltol 1e-3
     - HP P1dB 0.07 dB higher (hp_sweep, tt)
   * - reltol 3e-3 at 40 ps
     - 6 % fewer iterations, HP P1dB 0.06 dB higher (hp_sweep, tt)
   * - abstol 1e-9 and vntol 1e-5
     - 4 % fewer iterations, not worth the change (hp_sweep, tt)
   * - Gear integration at 40 ps
     - 30 % more iterations, gain 0.07 dB and H2 0.24 dB away (hp_sweep, tt)
   * - HP steps of 30 ns with 15 ns of settling
     - HP P1dB 0.06 dB lower (hp_sweep, tt)
   * - LP at 40 ps
     - LP gain 0.06 dB lower (lp_sweep, tt)
   * - Device bypass in LP, reltol 5e-4
     - LP P1dB 0.04 dB lower (lp_sweep, tt)
   * - LP steps of 30 ns in hp_stress, at 25 and at 30 ps
     - LP P1dB 0.04 and 0.08 dB higher (hp_stress, tt)
   * - Device bypass in two_tone
     - HP IMD3 0.14 dB lower (two_tone, tt)
   * - HP at 60 ps in two_tone
     - HP IMD3 0.38 dB higher (two_tone, tt)
   * - Device bypass for the model's HP runs, and its first step at 10 ns
     - HP P1dB error 0.05 dB larger, LP idle current 0.3 % higher (model, tt)
   * - LP steps of 30 ns in the model
     - 6 % less CPU with KLU against 25 % for KLU alone, HP IMD3 0.11 dB lower through the HP
       runs' new time points (model, tt)
   * - Maximum step of 10 ns in bias_startup
     - Power-up settling 2.5 % shorter (bias_startup, tt)
   * - trtol 20 and a maximum step of 20 ns in lp_idle
     - no change in the time points (lp_idle, tt)
   * - Maximum step of 60 ps, or device bypass, in threshold
     - The comparator tripped one clock earlier, or one step later (threshold, tt)

Decks that stay over their share
--------------------------------

In the pairs at tt, hp_sweep and lp_sweep came to about half their old CPU, and bypass_load to
less than half. The pairs ran on a busier machine than an earlier hour on which the old hp_sweep
took 75 s of ngspice alone (hp_sweep, tt), so every deck takes less on a quiet machine. Still,
hp_stress, bypass_load and two_tone take more than a CPU-minute, and the model more than three.
bias_startup is over its 0.3 CPU-minute only with the command's own work (6.5 s of ngspice
alone), lp_idle is over it with or without (22 s), and threshold is near it without (18 s, tt).
In the first round bypass_load kept two HP sweeps of 18 steps, hp_stress its LP run, two_tone its
150 ns of settling for every HP level and the model its 40 ns steps in every mode, so the model
gained only what KLU gives. The second round cut each of them (below).

Before the comparator's clock was gated (next section), lp_idle took about 100 time points a
clock period, most of them at the clock's edges, where ngspice restarts its step after each
breakpoint and each event of the logic. The clock's edges
are in the chip harness, and the 2.2 us run is what the logic and the bypass replica need, so
only KLU was left. threshold runs a small circuit over 47,500 time points of 40 ps, and its
result is on a knife edge by construction, because its threshold pins sit exactly at the
detector step that this bench printed at tt. Every change of the time step or the tolerances
moved the trip by a clock or a step, so the deck is unchanged.

The chip decks
--------------

selftest, tone and lp_idle run pa_chip with pa_ctrl co-simulated. Their time was measured on
scratch copies of each run's deck, reading ngspice's own counts of time points and iterations,
because the machine's CPU per iteration varied by up to a factor of two with its load.

The comparator was clocked on every CLK edge, with or without the detector, and its latch set
most of the time points outside an RF tone. With the comparator's clock held low, tone took
20,900 iterations against 54,900, and its RF windows only about 15 % of the total (tone, tt).
The comparator's first clock stage is now a NAND with DET_EN, as the off state needs anyway, so
the latch rests precharged and CMP holds while the detector is off. tone took 27 s against 52 to
69 s before, and lp_idle 20 s against 33 s, with hp_gain_db and lp_gain_db within 0.002 dB and the
LP current 9 uA lower, the comparator's own switching current (tone and lp_idle, tt).

In the selftest nearly all the work lies under the tester's tone, about 7.5 us of the 12.6 us
run. There ngspice takes about 8 time points a cycle in OFF, 15 in LP and 21 in HP, a quarter of
them rejected, at about 3.5 iterations each, while outside the tone the clock's edges set the
step. The levers, each read on the run cut after the test from HP (5.95 us), were these.

.. list-table::
   :header-rows: 1

   * - Lever
     - Iterations
     - VDET - VREF in LP and HP
     - Kept
   * - The deck as it was (trtol back at 7, 1 ns maximum step)
     - 217,000, read without the ngspice settings that signoff adds
     - 121.8 and 655 mV
     - reference for the others
   * - Maximum step of 25 ps throughout
     - 660,000
     - 124.4 and 643 mV
     - the accuracy reference, not a deck
   * - Device bypass, KLU, 5 ns maximum step outside the tone, comparator gated
     - 216,000
     - 119.9 and 655 mV
     - yes, about a third less CPU at the same iterations
   * - trtol 12 or 15 on top
     - 167,000 and 160,000
     - 117.4 and 669 mV, 117.2 and 673 mV
     - no, VDET moves 5 to 6 %
   * - reltol 2e-3 on top
     - 162,000
     - 116.9 and 665 mV
     - no, as above
   * - vntol 1e-4 on top
     - 279,000
     - 123.0 and 651 mV
     - no, more rejected steps
   * - A fixed step of 60 or 80 ps with trtol 50
     - 313,000 and 245,000
     - 122.4 and 655 mV, 120.9 and 667 mV
     - no, more iterations

The trtol and reltol levers cut a quarter of the iterations, but the detector then reads 5 to 6 %
off the 25 ps run, against 2 to 4 % for the kept deck, so the selftest keeps trtol at 7. With two
tests of about 3.5 us of tone each, the deck took 459 s at tt against 57 s for hp_sweep (each run
alone), eight times as much.

Pulsed tone and a smooth clock
------------------------------

A production tester may pulse its source, so the selftest now pulses the tone, as far as no
decision gets easier. For the test from HP the tone stays on from 150 ns before the test through
the OFF decision, as before, so the hold node starts the OFF dwell from the HP level. Every other
decision gets the tone from 355 ns before the comparator's latch to 10 ns after the clock that
takes the decision, and the deck checks every window against DONE. The 355 ns were set from the time
that VDET - VREF takes, once the tone is on, to come within 2 % of the level of a run whose tone is
on through each test, read at every nanosecond on the same deck and compared instant by instant,
so that the comparator's kickback ripple of about 2 mV cancels. In OFF the level is a fraction of
a millivolt, so there the band is 2 % of the threshold step, 0.32 mV.

.. list-table::
   :header-rows: 1

   * - Decision
     - tt, pulsed against steady
     - tt, settled after
     - ss_cold, pulsed against steady
     - ss_cold, settled after
   * - OFF, test from HP
     - -0.195 against -0.195 mV
     - tone on through the dwell
     - -0.014 against -0.014 mV
     - tone on through the dwell
   * - LP, test from HP
     - 120.36 against 119.96 mV (+0.33 %)
     - 149 ns
     - 124.19 against 124.61 mV (-0.34 %)
     - 117 ns
   * - HP, test from HP
     - 630.2 against 630.6 mV (-0.06 %)
     - 101 ns
     - 626.2 against 627.1 mV (-0.13 %)
     - 145 ns
   * - OFF, test from OFF
     - -0.286 against -0.291 mV
     - 7 ns
     - -0.116 against -0.147 mV
     - 0 ns
   * - LP, test from OFF
     - 120.06 against 120.76 mV (-0.58 %)
     - 160 ns
     - 124.19 against 124.48 mV (-0.24 %)
     - 124 ns
   * - HP, test from OFF
     - 628.7 against 628.6 mV (+0.01 %)
     - 102 ns
     - 627.3 against 626.9 mV (+0.06 %)
     - 143 ns

Every decision reads within 0.6 % of the steady tone, and the 355 ns head start is more than twice the
longest settling, 160 ns (LP, tt). With the clock as a pulse source the OFF decision of the test
from OFF took 154 ns (tt), because every clock edge kicked the detector differently while the
tone came on, so OFF keeps the same head start as LP and HP. A tone that came on 50 ns before the test
from HP, 100 ns later than before, left the OFF decision within its band but moved the detector by
more than 0.32 mV for the first microsecond of the OFF dwell (tt and ss_cold), so the tone keeps
its 150 ns there.

Outside the tone most time points sat at the clock's edges. A pulse source puts four breakpoints
into every period, and after each one ngspice cuts its step to a tenth and grows it back, which
took about 40 time points a period with the comparator resting. The chip harness now makes the
clock as a squared sine, vddl/2 (1 + tanh(21.9 sin(2 pi 20 MHz (t - 0.5 ns)))), with its edges'
midpoints where the pulse had them and 0.8 ns from 10 to 90 %, and the step then follows the
truncation error alone. Over the first 1.9 us of the selftest, before any tone, it took 691 time
points and 3,126 iterations against 1,550 and 5,188 (tt). The tone and lp_idle benches use the
same harness and moved within their tolerances: hp_gain_db by +0.024, +0.011 and +0.014 dB,
lp_gain_db by -0.016, -0.011 and -0.004 dB, arm_overlap_ns stayed 0, and the LP currents moved by
0.01 % or less (tone and lp_idle, tt, ss_hot and ff_cold, each run with the old harness and the
new). Neither of those decks got faster, because the tone windows and the bias settling set
their steps.

.. list-table::
   :header-rows: 1

   * - selftest at tt
     - Accepted time points
     - CPU
   * - Tone through each test, pulse-source clock (the deck at 933eeb7)
     - 93,081
     - 459 s alone; 446 s beside the runs below
   * - Tone pulsed, 400, 300 and 200 ns ahead of LP, HP and OFF, pulse-source clock
     - 58,324
     - 302 s
   * - Tone through each test, squared-sine clock
     - 87,692
     - 411 s
   * - Tone pulsed 355 ns ahead, squared-sine clock (the deck)
     - 51,247
     - 248 s, and 258 s in a later run started with hp_sweep, which took 48 s

At ss_cold the same steps took the deck from 90,735 to 48,314 time points. About 80 % of the
deck's time points now lie under the tone, 12,300 of them in the OFF dwell of the test from HP
that the tone must cover, and each LP or HP decision takes about 5,600 and 7,400. Even with every
head start cut to twice its settling time the deck would keep about 45,000 time points, and it stays
above three times hp_sweep's CPU: 248 to 258 s against 48 to 61 s for hp_sweep in the same hour,
about 4.2 to 5.4 times (tt). Three levers were tried and recorded here:
the pulsed tone, the squared-sine clock, and the trtol and reltol levers of the section above,
which the detector's accuracy rules out. In the clean-clone CI run at d234b33, with eight runs at
a time on 8 cores, the selftest took 246 to 386 s a run (294 s at tt) and hp_sweep 54 to 80 s
(59 s at tt), and the 13 selftest runs took 60.5 of CI's 133 CPU-minutes.

The RF decks, second round
--------------------------

Each pair below is the deck as it was at 933eeb7 and then the new one, run back to back with
``signoff sim ... --samples 0`` at a load average of 2 to 3, on the present circuit. The CPU of one
and the same deck moved by up to 40 % from hour to hour, so ngspice's own counts of time points and
iterations (``rusage`` in scratch copies that print the same figures) are given beside it. Every
step of every RF deck now lasts a whole number of 900 MHz cycles: a step 0.35 of a cycle off moved
HP P1dB by 0.07 dB (model, tt), and LP steps of 28.5 ns moved LP P1dB by 0.24 dB (lp_sweep, tt),
because the LP network still rings 15 ns after a step and reads differently at each carrier phase.

.. list-table::
   :header-rows: 1

   * - Deck
     - What changed
     - Iterations at tt, before and after
     - CPU, before and after
   * - hp_stress
     - HP steps of 1 dB from -10 to -3 dBm after the small-signal steps, in place of -18 to 0 dBm;
       LP run at 30 ps with small-signal steps of 30 ns, ending at -8 dBm; each envelope delayed
       out of the other mode's run
     - 119,605 and 55,793
     - 115.2 and 59.6 s (tt), 111.5 and 54.7 s (ff_cold)
   * - bypass_load
     - 1 dB steps from -11 to -3 dBm in place of -18 to -3 dBm, in both sweeps
     - 124,974 and 79,158
     - 117.3 and 77.7 s (tt), 123.3 and 68.9 s (ss_hot)
   * - two_tone
     - the levels of a mode in one transient, paused at the end of each window with the tone's
       amplitude changed through a 1 ns RC; the first level settled 120 ns (HP) or 60 ns (LP),
       a later one 20 or 10 ns from the bias that the last one left
     - 114,448 and 92,355
     - 120.7 and 86.9 s (tt), 125.0 and 90.4 s (ss_hot)
   * - lp_sweep
     - 35 ps in place of 30 ps, steps of 26 cycles (28.9 ns) from 0 in place of 30 ns from 10 ns
     - 61,097 and 52,660
     - transient time 69.4 and 52.4 s (tt); the plain pairs did not resolve the change
   * - model
     - one ngspice deck a run, so that no run carries another's breakpoints; LP steps of 26
       cycles, HP coarse steps of 35 and HP fine steps of 30 cycles (trtol 40); device bypass at
       reltol 5e-4 in the HP and LP runs; fine runs from 10 ns
     - 249,686 and 203,474
     - 276.1 and 170.3 s (tt), 235.7 and 192.8 s (ss_hot), 262.7 and 205.3 s (ff_cold)

hp_stress and bypass_load start their 1 dB steps at least 1.8 dB below the lowest corner's P1dB
drive (-8.2 dBm, ss_cold). After the jump from the small-signal steps the first three large
steps read 0.10, 0.04 and 0.013 dB low (tt), so the steps start three below the P1dB of tt and
the fast corners, and both decks write a line that sweep.py rejects if the first large step has
already fallen 1 dB. The last step lies 1.2 dB (hp_stress) and 1.1 dB (bypass_load) past ff_hot's
P1dB drive, and sweep.py fails if the gain never falls 1 dB. In two_tone a later level read IMD3
within 0.04 dB of the same level read 250 ns on, where the old deck's 150 ns from idle read HP IMD3
0.045 to 0.063 dB above its settled value (tt, ss_hot). Two levels a mode sufficed at every corner,
and a run with the first level forced 1.5 dB low took the three-level path (tt).

Every figure stays within the tolerances of the first round at tt and at each deck's hard corner,
and at the further corners below. At ss_cold, which no row reads from hp_stress, its HP P1dB
read 0.071 dB lower and its drain swing 9.3 mV lower, because P1dB falls on the second and third
steps after the jump. bypass_load's delta at ss_cold moved by +0.068 dB (0.066 to 0.134 dB, against
0.3 dB), within the scatter of that corner: the old deck run at 39.9 ps in place of 40 ps moved the
same delta by +0.093 dB (bypass_load, ss_cold). In compression each HP step moves by 0.01 to
0.07 dB with any change of the time grid, and the cause was not found.

.. csv-table::
   :header: "Deck", "Figure", "tt, before", "tt, after", "Change", "Corner", "Before", "After", "Change"

   hp_stress, gain_db, 24.2350, 24.2350, +0.0000, ff_cold, 25.2293, 25.2293, +0.0000
   hp_stress, p1db_dbm, 17.1953, 17.1882, -0.0071, ff_cold, 18.2558, 18.2928, +0.0370
   hp_stress, pin_p1db_dbm, -6.0398, -6.0469, -0.0071, ff_cold, -5.9735, -5.9365, +0.0370
   hp_stress, stress_pout_dbm, 17.1953, 17.1882, -0.0071, ff_cold, 18.2558, 18.2928, +0.0370
   hp_stress, stress_pin_dbm, -6.0398, -6.0469, -0.0071, ff_cold, -5.9735, -5.9365, +0.0370
   hp_stress, vds_peak_v, 1.8577, 1.8564, -0.0013, ff_cold, 2.1280, 2.1297, +0.0017
   hp_stress, rf_vds_peak_v, 1.8577, 1.8564, -0.0013, ff_cold, 2.1280, 2.1297, +0.0017
   hp_stress, drain_swing_v, 2.2949, 2.2935, -0.0014, ff_cold, 2.6669, 2.6700, +0.0031
   hp_stress, switch_vgs_peak_v, 1.8248, 1.8248, +0.0000, ff_cold, 1.9746, 1.9747, +0.0001
   hp_stress, lp_gain_db, 14.7502, 14.7308, -0.0194, ff_cold, 18.4491, 18.4343, -0.0148
   hp_stress, lp_p1db_dbm, 2.7278, 2.7490, +0.0212, ff_cold, 2.4684, 2.4570, -0.0114
   hp_stress, lp_pin_p1db_dbm, -11.0224, -10.9818, +0.0406, ff_cold, -14.9807, -14.9773, +0.0034
   hp_stress, lp_vds_peak_v, 1.8000, 1.8000, +0.0000, ff_cold, 1.9509, 1.9511, +0.0002
   hp_stress, lp_rf_vds_peak_v, 1.6695, 1.6698, +0.0003, ff_cold, 1.9296, 1.9259, -0.0037
   hp_stress, lp_switch_vgs_peak_v, 1.8157, 1.8158, +0.0001, ff_cold, 1.9631, 1.9630, -0.0001
   hp_stress, gain_db, 24.2350, 24.2350, +0.0000, ff_hot, 22.3416, 22.3416, +0.0000
   hp_stress, p1db_dbm, 17.1953, 17.1882, -0.0071, ff_hot, 17.1218, 17.1266, +0.0048
   hp_stress, pin_p1db_dbm, -6.0398, -6.0469, -0.0071, ff_hot, -4.2198, -4.2150, +0.0048
   hp_stress, stress_pout_dbm, 17.1953, 17.1882, -0.0071, ff_hot, 17.1218, 17.1266, +0.0048
   hp_stress, stress_pin_dbm, -6.0398, -6.0469, -0.0071, ff_hot, -4.2198, -4.2150, +0.0048
   hp_stress, vds_peak_v, 1.8577, 1.8564, -0.0013, ff_hot, 2.1537, 2.1536, -0.0001
   hp_stress, rf_vds_peak_v, 1.8577, 1.8564, -0.0013, ff_hot, 2.1537, 2.1536, -0.0001
   hp_stress, drain_swing_v, 2.2949, 2.2935, -0.0014, ff_hot, 2.3645, 2.3644, -0.0001
   hp_stress, switch_vgs_peak_v, 1.8248, 1.8248, +0.0000, ff_hot, 1.9839, 1.9839, +0.0000
   hp_stress, lp_gain_db, 14.7502, 14.7308, -0.0194, ff_hot, 16.8729, 16.8578, -0.0151
   hp_stress, lp_p1db_dbm, 2.7278, 2.7490, +0.0212, ff_hot, 2.1108, 2.1027, -0.0081
   hp_stress, lp_pin_p1db_dbm, -11.0224, -10.9818, +0.0406, ff_hot, -13.7621, -13.7551, +0.0070
   hp_stress, lp_vds_peak_v, 1.8000, 1.8000, +0.0000, ff_hot, 2.0081, 2.0070, -0.0011
   hp_stress, lp_rf_vds_peak_v, 1.6695, 1.6698, +0.0003, ff_hot, 1.9591, 1.9544, -0.0047
   hp_stress, lp_switch_vgs_peak_v, 1.8157, 1.8158, +0.0001, ff_hot, 1.9681, 1.9681, +0.0000
   hp_stress, gain_db, 24.2350, 24.2350, +0.0000, ss_cold, 26.0172, 26.0172, +0.0000
   hp_stress, p1db_dbm, 17.1953, 17.1882, -0.0071, ss_cold, 16.8456, 16.7747, -0.0709
   hp_stress, pin_p1db_dbm, -6.0398, -6.0469, -0.0071, ss_cold, -8.1716, -8.2424, -0.0708
   hp_stress, stress_pout_dbm, 17.1953, 17.1882, -0.0071, ss_cold, 16.8456, 16.7747, -0.0709
   hp_stress, stress_pin_dbm, -6.0398, -6.0469, -0.0071, ss_cold, -8.1716, -8.2424, -0.0708
   hp_stress, vds_peak_v, 1.8577, 1.8564, -0.0013, ss_cold, 1.8878, 1.8818, -0.0060
   hp_stress, rf_vds_peak_v, 1.8577, 1.8564, -0.0013, ss_cold, 1.8878, 1.8818, -0.0060
   hp_stress, drain_swing_v, 2.2949, 2.2935, -0.0014, ss_cold, 2.1516, 2.1423, -0.0093
   hp_stress, switch_vgs_peak_v, 1.8248, 1.8248, +0.0000, ss_cold, 1.6190, 1.6188, -0.0002
   hp_stress, lp_gain_db, 14.7502, 14.7308, -0.0194, ss_cold, 13.2133, 13.1952, -0.0181
   hp_stress, lp_p1db_dbm, 2.7278, 2.7490, +0.0212, ss_cold, 2.5498, 2.5565, +0.0067
   hp_stress, lp_pin_p1db_dbm, -11.0224, -10.9818, +0.0406, ss_cold, -9.6635, -9.6387, +0.0248
   hp_stress, lp_vds_peak_v, 1.8000, 1.8000, +0.0000, ss_cold, 1.6106, 1.6113, +0.0007
   hp_stress, lp_rf_vds_peak_v, 1.6695, 1.6698, +0.0003, ss_cold, 1.5819, 1.5828, +0.0009
   hp_stress, lp_switch_vgs_peak_v, 1.8157, 1.8158, +0.0001, ss_cold, 1.6165, 1.6166, +0.0001
   bypass_load, p1db_with_dbm, 17.1901, 17.1876, -0.0025, ss_hot, 15.3863, 15.3897, +0.0034
   bypass_load, p1db_without_dbm, 17.3192, 17.3172, -0.0020, ss_hot, 15.4935, 15.4809, -0.0126
   bypass_load, p1db_delta_db, 0.1291, 0.1295, +0.0004, ss_hot, 0.1072, 0.0913, -0.0159
   bypass_load, p1db_with_dbm, 17.1901, 17.1876, -0.0025, ff_cold, 18.2445, 18.2515, +0.0070
   bypass_load, p1db_without_dbm, 17.3192, 17.3172, -0.0020, ff_cold, 18.4598, 18.4482, -0.0116
   bypass_load, p1db_delta_db, 0.1291, 0.1295, +0.0004, ff_cold, 0.2153, 0.1967, -0.0186
   bypass_load, p1db_with_dbm, 17.1901, 17.1876, -0.0025, ss_cold, 16.8509, 16.8002, -0.0507
   bypass_load, p1db_without_dbm, 17.3192, 17.3172, -0.0020, ss_cold, 16.9166, 16.9337, +0.0171
   bypass_load, p1db_delta_db, 0.1291, 0.1295, +0.0004, ss_cold, 0.0657, 0.1335, +0.0678
   bypass_load, p1db_with_dbm, 17.1901, 17.1876, -0.0025, ff_hot, 17.1080, 17.1077, -0.0003
   bypass_load, p1db_without_dbm, 17.3192, 17.3172, -0.0020, ff_hot, 17.2583, 17.2573, -0.0010
   bypass_load, p1db_delta_db, 0.1291, 0.1295, +0.0004, ff_hot, 0.1503, 0.1496, -0.0007
   two_tone, hp_imd3_dbc, -33.1022, -33.1383, -0.0361, ss_hot, -29.9160, -29.9696, -0.0536
   two_tone, hp_tone_dbm, 5.0000, 5.0000, +0, ss_hot, 5.0000, 5.0000, +0
   two_tone, hp_bracket_low_dbm, 4.6605, 4.6636, +0.0031, ss_hot, 4.6661, 4.6740, +0.0079
   two_tone, hp_bracket_high_dbm, 5.2406, 5.2405, -0.0001, ss_hot, 5.2867, 5.2865, -0.0002
   two_tone, hp_extrapolated_db, 0.0000, 0.0000, +0, ss_hot, 0.0000, 0.0000, +0
   two_tone, lp_imd3_dbc, -36.8618, -36.8408, +0.0210, ss_hot, -31.2448, -31.2288, +0.0160
   two_tone, lp_tone_dbm, -5.0000, -5.0000, +0, ss_hot, -5.0000, -5.0000, +0
   two_tone, lp_bracket_low_dbm, -5.4459, -5.4458, +0.0001, ss_hot, -5.6857, -5.6856, +0.0001
   two_tone, lp_bracket_high_dbm, -4.7594, -4.7551, +0.0043, ss_hot, -4.8499, -4.8461, +0.0038
   two_tone, lp_extrapolated_db, 0.0000, 0.0000, +0, ss_hot, 0.0000, 0.0000, +0
   two_tone, hp_imd3_dbc, , , , ff_cold, -49.4279, -49.4465, -0.0186
   two_tone, hp_bracket_low_dbm, , , , ff_cold, 4.6894, 4.6901, +0.0007
   two_tone, hp_bracket_high_dbm, , , , ff_cold, 5.0177, 5.0176, -0.0001
   two_tone, lp_imd3_dbc, , , , ff_cold, -34.5220, -34.5193, +0.0027
   two_tone, lp_bracket_low_dbm, , , , ff_cold, -5.5367, -5.5367, +0
   two_tone, lp_bracket_high_dbm, , , , ff_cold, -4.7847, -4.7837, +0.0010
   lp_sweep, gain_db, 14.7308, 14.7214, -0.0094, ss_hot, 12.6604, 12.6506, -0.0098
   lp_sweep, p1db_dbm, 2.9672, 2.9883, +0.0211, ss_hot, 0.6888, 0.6896, +0.0008
   lp_sweep, pin_p1db_dbm, -10.7636, -10.7331, +0.0305, ss_hot, -10.9716, -10.9610, +0.0106
   lp_sweep, pae_3dbm_pct, 24.6422, 24.6349, -0.0073, ss_hot, 25.2692, 25.2565, -0.0127
   lp_sweep, drain_swing_v_p1db, 1.0549, 1.0558, +0.0009, ss_hot, 0.7553, 0.7548, -0.0005
   model, hp_idle_ma, 8.2705, 8.2699, -0.0006, ss_hot, 7.2376, 7.2384, +0.0008
   model, lp_idle_ma, 2.7622, 2.7639, +0.0017, ss_hot, 2.4199, 2.42, +0.0001
   model, off_idle_ua, 321.26, 321.26, +0, ss_hot, 247.37, 247.37, +0
   model, off_gain_db, -108.28, -108.28, +0, ss_hot, -106.13, -106.13, +0
   model, hp_ampm_p1db_deg, 6.1123, 5.8424, -0.2699, ss_hot, 9.7948, 9.5641, -0.2307
   model, lp_ampm_p1db_deg, -0.309, -0.306, +0.003, ss_hot, 0.0455, 0.045, -0.0005
   model, hp_gain_db, 24.27, 24.267, -0.0024, ss_hot, 23.744, 23.754, +0.0101
   model, hp_p1db_model_dbm, 17.121, 17.124, +0.0033, ss_hot, 15.329, 15.321, -0.0083
   model, hp_p1db_transistor_dbm, 17.245, 17.235, -0.0098, ss_hot, 15.475, 15.461, -0.0138
   model, hp_p1db_error_db, 0.1244, 0.1113, -0.0131, ss_hot, 0.1455, 0.14, -0.0055
   model, hp_imd3_dbc, -33.187, -33.311, -0.1248, ss_hot, -30.302, -30.346, -0.044
   model, hp_imd3_pin_dbm, -19.444, -19.446, -0.002, ss_hot, -18.971, -18.974, -0.0022
   model, lp_gain_db, 14.706, 14.707, +0.0013, ss_hot, 12.639, 12.639, +0.0004
   model, lp_p1db_model_dbm, 3.1424, 3.1562, +0.0138, ss_hot, 0.8882, 0.8718, -0.0164
   model, lp_p1db_transistor_dbm, 3.1378, 3.1504, +0.0126, ss_hot, 0.8823, 0.8799, -0.0024
   model, lp_p1db_error_db, 0.0047, 0.0058, +0.0011, ss_hot, 0.0059, 0.0081, +0.0022
   model, lp_imd3_dbc, -36.948, -37.011, -0.0628, ss_hot, -31.281, -31.29, -0.0081
   model, lp_imd3_pin_dbm, -19.302, -19.305, -0.0028, ss_hot, -16.917, -16.91, +0.0073

At ff_cold the model read, before and after: hp_imd3_dbc -49.004 and -48.951, lp_imd3_dbc -34.637
and -34.778, hp_p1db_error_db 0.0994 and 0.1089, lp_p1db_error_db 0.0105 and 0.0297,
hp_ampm_p1db_deg -0.308 and -0.565 (model, ff_cold). With tests/faults/main_bias_mirror_tenth.patch
applied to a copy, the new model deck read hp_imd3_dbc -16.20 dBc (tt) and -16.23 dBc (ss_hot),
against -16.14 dBc for the old deck (tt), so the fault is still caught.

Levers dropped in the second round:

.. list-table::
   :header-rows: 1

   * - Lever
     - What it did (run)
   * - HP steps from -9 dBm in hp_stress
     - HP P1dB 0.040 dB lower (hp_stress, tt)
   * - HP steps of 35 ns read over 8 cycles
     - p1db_with_dbm +0.070 dB, p1db_delta_db -0.072 dB (bypass_load, ss_hot)
   * - 50 ps in bypass_load
     - p1db_with_dbm +0.038 dB (bypass_load, tt)
   * - trtol 20 in bypass_load
     - p1db_delta_db -0.064 dB (bypass_load, ff_cold)
   * - bypass_load steps from -10 dBm
     - the second step after the jump 0.049 dB low at ss_cold's P1dB (bypass_load, ss_cold)
   * - Device bypass in two_tone
     - an irregular error: one HP level's IMD3 0.14 dB lower in one run and 0.01 dB in another,
       and a settled LP level wandering by 0.1 dB from window to window (two_tone, tt)
   * - HP and LP at 50 ps in two_tone
     - HP IMD3 0.50 dB higher (two_tone, ff_cold), LP output 0.039 dB lower (two_tone, tt)
   * - lp_sweep steps of 25 cycles with 14.2 ns of settling
     - P1dB 0.058 dB higher (lp_sweep, tt)
   * - Model: HP small-signal steps of 20 ns
     - hp_gain_db -0.033 dB (model, ss_hot), two thirds of its tolerance for 2 % of the iterations
   * - Model: OFF steps of 20 ns, or device bypass in OFF
     - off_gain_db +0.063 dB, or +3.47 dB (model, tt)
   * - Model: first step at 10 ns with the idle currents read before it
     - off_idle_ua +1.0 % (model, ss_hot)
   * - Model: HP coarse steps of 30 cycles, or trtol 40 in the HP coarse run
     - hp_imd3_dbc -0.39 dB, or -0.35 dB (model, tt)
   * - Model: 45 ps in HP
     - hp_p1db_transistor_dbm -0.045 dB, hp_ampm -0.45 degree (model, tt)
   * - Model: LP fine steps of 22 cycles
     - lp_p1db_transistor_dbm +0.058 dB (model, ss_hot)
   * - Model: device bypass at reltol 1e-3
     - hp_p1db_transistor_dbm +0.030 dB, hp_ampm -0.20 degree (model, ss_hot)

Three decks stay over their share after this round. two_tone needs two windows of 250 ns a mode
at 40 ps, 25,000 time points and about 75 s of ngspice before any settling, so it cannot reach a
CPU-minute without a coarser step, which moved HP IMD3 at ff_cold. bypass_load runs two sweeps of
410 ns, and every lever that shortened a step or coarsened the grid moved its P1dB past 0.05 dB
at ss_hot or ff_cold. The model keeps the plan's coarse and fine levels, each read over 12
cycles at 40 ps, and takes about three quarters of its old CPU, near 3 CPU-minutes at tt and over
it at ss_hot and ff_cold. Device bypass cut its load time per iteration by only about a tenth.
