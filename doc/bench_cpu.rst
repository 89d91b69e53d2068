Simulation CPU of the benches
=============================

Nearly all of an RF bench's CPU goes into ngspice's transient analysis, and about 70 % of that
into evaluating the devices at each Newton iteration (hp_sweep at tt, ngspice's ``rusage``).
A deck needs about three iterations a time point, so its CPU follows its number of time points,
which at a fixed maximum step is the simulated time over the step. hp_sweep at tt used to take
94,000 iterations at 31,000 time points. The settings and step timing below bring the RF decks
down while every figure stays within a small tolerance of its old value, and every row, corner,
sample and fault stays as it was.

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
by 0.04 dB even at the halved reltol (lp_sweep, tt). two_tone and the model go without it too.
It moved HP IMD3 by 0.14 dB (two_tone, tt), half its tolerance, for a saving that did not show
above the machine's noise, and the model's HP P1dB error by 0.05 dB (model, tt). A deck's
``.option`` line holds for every run after a ``reset``, so hp_stress sets the usual values back
before its LP run.

Time steps
----------

The HP sweeps run at 40 ps in place of 25 ps, about 28 points a cycle. At the coarser step the
small-signal gain reads 0.03 to 0.04 dB higher, while P1dB moves by 0.02 dB or less. LP is more
sensitive. At 40 ps its gain fell by 0.06 dB (lp_sweep, tt), so lp_sweep runs at 30 ps, where it
falls by 0.02 dB. hp_stress keeps 25 ps for its LP run,
because there LP P1dB lies between the -15 and -10 dBm steps and moves by about three times any
change of the small-signal gain.

Step timing
-----------

Each step of a sweep starts with a 1 ns ramp, settles and is read over 12 cycles. The first step
came at 50 ns. The operating point is already the idle state, so the sweeps now start at 10 ns.
The model keeps 50 ns, because its LP VDDL idle current read 8 uA more over the first 10 ns than
over 30 to 50 ns (model, tt).

An HP step near P1dB is still creeping up by about 0.001 dB a nanosecond at the end of its 40 ns
(hp_sweep, tt, read three cycles at a time), and 30 ns steps with 15 ns of settling moved HP P1dB
by 0.06 dB. The HP steps keep their 40 ns, and only the small-signal steps up to -25 dBm in, which
settle within 5 ns, are cut to 20 ns with 6 ns of settling. The LP network rings for about 13 ns
after a step and then drifts by less than 0.001 dB a nanosecond, so every step of lp_sweep is
30 ns with 15 ns of settling. The model keeps 40 ns in every mode. With LP steps of 30 ns its HP
figures moved although its HP runs were unchanged, and the deck took only 6 % less CPU than the
old one, against 25 % for KLU alone (model, tt). ngspice takes the corners of every source as breakpoints of
every run, so the LP steps put a second grid of time points into the HP runs.

two_tone settles its LP levels for 100 ns in place of 150 ns. Read over later windows of the old
runs, LP IMD3 moved by 0.001 dB or less between 100 and 150 ns of settling (two_tone, tt and
ss_hot). The HP levels keep their 150 ns.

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
bypass_load runs two HP sweeps of 18 steps. Its 1 dB steps from -18 dBm are where sweep.py looks
for the first 1 dB fall of the gain, so neither sweep was cut. hp_stress runs an HP sweep and an
LP sweep, and its LP run cannot be shortened or coarsened (see above). In two_tone the HP levels
need their 150 ns of settling and 250 ns of window at 40 ps, and the deck runs at least two levels
a mode. The model keeps every sweep at 40 ns a step and 40 ps, with neither bypass nor a shorter
first step, so it gained only what KLU gives.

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
takes the decision, and the deck checks every window against DONE. The lead was set from the time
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

Every decision reads within 0.6 % of the steady tone, and the 355 ns lead is more than twice the
longest settling, 160 ns (LP, tt). With the clock as a pulse source the OFF decision of the test
from OFF took 154 ns (tt), because every clock edge kicked the detector differently while the
tone came on, so OFF keeps the same lead as LP and HP. A tone that came on 50 ns before the test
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
lead cut to twice its settling time the deck would keep about 45,000 time points, and it stays
above three times hp_sweep's CPU: 248 to 258 s against 48 to 61 s for hp_sweep in the same hour,
about 4.2 to 5.4 times (tt). Three levers were tried and recorded here:
the pulsed tone, the squared-sine clock, and the trtol and reltol levers of the section above,
which the detector's accuracy rules out.

