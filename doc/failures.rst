Design failures
===============

Each note gives what failed, why, and what was changed.

Bypass input inductor shorted
   The first LP sweeps gave 1 dB of gain and a -2 dB input match. In pa_bypass the series input
   inductor ended on a node called ``lp_in``, and ngspice folds case, so that node was the port
   ``LP_IN`` and the inductor was shorted. The node is now ``step_up``; the LP gain at tt came to
   10.7 dB (lp_sweep, tt).

Pocket diode stalls the time step
   With the kit's p-well to deep n-well diodes in the stacks, a 30 ns transient took 20 times the
   expected points, and some runs stopped with "timestep too small". The stall followed that diode
   model alone, even between two supplies, and no integration option cured it. The diode is left
   out of every schematic.

``.if`` breaks the kit's parameters
   Leaving the bypass branch out by an ``.if`` on a global parameter made ngspice lose dozens of
   the kit's own parameters. The branch is now the single instance ``xbyp`` of pa_bypass, and
   bypass_load runs a second deck in which benches/bypass_removed.spice stands in for it.

Floating network output
   The L-C-L-C output node sits between three blocking caps, so the operating point failed. A
   50 kohm resistor now holds ``NET_OUT`` at 0 V.

LP gain too low
   With 64 um bypass devices, a 120 ohm gate termination and a 0.3 pF stack-gate cap, the LP path
   compressed at 0 dBm with about 6 dB of gain. The devices are now 128 um, the stack-gate cap
   1.2 pF, and a series 28.6 nH with 0.73 pF at the gate steps 50 ohm up to a 150 ohm termination.

HP P1dB low at the fast corners
   At ff_cold the HP gain sagged from small signals on, by 1 dB at about 10 dBm of output (P1dB
   9.6 dBm, hp_sweep ff_cold, first design). The main stack ran at 1.07 (ss_cold) to 1.75 (ff)
   times its replica's ratio, because the replica sat at Vds = Vgs (0.75 V) while the 0.15 um
   bottom device sat at 1.1 to 1.35 V, and the constant-gm reference itself ran from 34 to
   71 uA. The stack drew 2.7 mA at ss_cold and 6.9 mA at ff_cold against 4.1 mA at tt, so the
   fast corners sat past the sweet spot of gm and the slow corners expanded. Attempts:

   1. Replica 1:120 to 1:80 at a larger width, load 70 to 60 ohm: 14.7 dBm at ff_cold and
      17.9 dBm at tt, read against the gain at -30 dBm from total output power (hp_sweep).
   2. Replica 1:60: ff_cold fell to 11.3 dBm and the gain at ss_hot expanded by 4 dB without
      compressing inside the sweep, so attempt 1 was kept. With the sweeps later starting at
      -45 dBm and counting the 900 MHz component only, P1dB read 11.9 dBm at ff_cold and
      12.9 dBm at ff_hot (hp_sweep).
   3. Bias made flat over the corners. A Vgs/R current that falls with temperature is added to
      the reference copy of the HP legs, and the bottom device and its replica are 0.3 um long.
      At 480 um the longer bottom device needed more gate swing than the driver gives on 1.6 V,
      and ss_hot read 12.6 dBm. At 720 um ss_hot read 15.2 dBm, but ff_cold reached 18.3 dBm,
      where the stack's DC split put the bottom device near the stress limit. Lowering the first
      stack tap from 0.57 to 0.52 of VDD evened the DC split and cost ss_hot its headroom
      (13.4 dBm). With the taps restored and the middle gate cap raised from 1.1 to 1.6 pF, the
      bottom device takes less of the swing, and P1dB was 15.4 dBm at ss_hot and 18.4 dBm at
      ff_cold with no RF device above 2.10 V (hp_sweep with the stack nodes probed, each
      corner). The hp_p1db row is met from here on.

IMD3 lost with the flat bias
   The first flat bias of the note above gave HP IMD3 of -25.3 dBc at ss_hot and -26.1 dBc at
   ss_cold at 5 dBm per tone (two_tone), against -28 dBc, and cost tt 3 dB (-28.8 dBc). The
   0.3 um bottom device expanded by up to 1.2 dB before compressing. More main current alone
   (1.4 times) brought ss_hot to -28.0 dBc, and 1.75 times sagged ff_hot's gain to a 12.1 dBm
   P1dB. More driver current helped by 0.7 dB but cost ff_hot 0.9 points of PAE. The bottom
   device is now 0.25 um long and 600 um wide, and the replica runs 61 uA at 1:72 (5.0 mA from
   VDD at tt). IMD3 was then -29.3 dBc at ss_hot and -30.1 dBc at ss_cold with a 14.6 dBm P1dB at
   ss_hot. With the later stack taps it is -29.9 and -30.7 dBc, and P1dB 15.2 dBm (two_tone and
   hp_sweep, each corner).

Driver current spread over mismatch
   With a single 1.28 um replica at 1:75, the driver's quiescent current spread from 2.2 to
   4.5 mA over 8 mismatch samples (sigma 20 %, bias_startup, tt). The replica is now two whole
   4 um fingers of the stack at 1:12, and the spread is 2.7 to 3.3 mA (sigma 6.6 %).

Driver input unstable at low frequency
   sparams at ff_cold gave K = -61 at 0.2 GHz: the driver's shunt feedback, through the drain
   choke's phase below resonance, made the input resistance negative (|S11| up to 1.007). A
   150 ohm termination at the driver's input now gives K of 2.4 or more at every corner
   (sparams), for about 2 dB of HP gain.

Bias start-up bench without VDD
   The first bias_startup deck ran pa_bias alone from VDDL, so it never used VDD and signoff
   could not judge it at corners that differ in VDD. The bench now ramps all three supplies into
   pa_core in HP and times the main stack's and the driver's currents.

Co-simulation time reversal
   With the logic at 1 ps precision, every step that ngspice rejected after a logic event printed
   "time reversal in Icarus Shim VPI", which voids a run. The shim tolerates one precision tick,
   so the RTL now uses a 100 ps precision.

Sweeps too slow on pa_chip
   An HP sweep on pa_chip took 4 minutes 20 seconds at tt. The sweeps now run pa_core with kit
   buffers on the control pins (design review, B7), 60 to 90 seconds each.

Finger-by-finger LP core too slow
   With Magic's extracted netlist of the drawn LP core, one device for every gate finger (385
   devices, 353 of them single fingers), lp_sweep at tt took 279 s of ngspice CPU against 79 s on
   the schematic. tools/merge_fingers.py merges the fingers of each drawn device into one
   instance and keeps every extracted capacitor. The merged core gives the same figures as the
   finger-by-finger one (14.62 dB, 2.96 dBm, 24.55 %) in 82 s (lp_sweep, tt).

Pocket tapped at one end only
   The S1 pocket's 118 um n-well ring had its only n-tap down its right side, and Magic's
   nwell.4 check reported the far parts of the ring as untapped. A tap strip now runs along the
   whole top of the ring.

Undrawable resistor widths
   res_high_po at w=1 and w=2 is not one of the kit's drawn widths (0.35, 0.69, 1.41, 2.85 and
   5.73 um). The LP core's resistors moved to 0.69 and 2.85 um, with lengths that keep their
   values within 0.3 %. The driver's termination and bias resistors moved to 5.73 and 1.41 um
   in the same way, and its feedback resistor to 2.85 um.

Top device overstressed with high passives
   Run once at crossed corners (doc/crossed_corners.rst), the top device of the main stack
   reached 2.29 V at 3.6 V, -40 C and high passives, where the gain expands before it compresses
   and P1dB lands at 19.2 dBm (hp_stress). The stack taps moved from 0.89 and 0.57 to 0.93 and
   0.61 of VDD, which gives the bottom device more DC and the top device less.

Off stack overstressed by the higher taps
   With the stack off in LP and OFF, its middle node floats up to about the first tap, so the
   higher taps put 2.19 V (ff_cold) and 2.25 V (ff_hot) of DC across the off bottom device, and
   lp_vds_peak_v read 2.22 V at ff_cold (hp_stress). A 93 kohm bleed from that node to VSS holds it
   at 1.7 to 1.8 V, and lp_vds_peak_v is now 1.95 V at ff_cold and 2.01 V at ff_hot (hp_stress).

Model bench stopped by a stage that never compresses
   With the main bias mirror at a tenth of its width (the planted fault main_bias_mirror_tenth),
   the HP gain starts at 9.0 dB and expands with drive, so the coarse sweep never falls 1 dB
   below it. The first model bench stopped there and printed nothing, so every model row read
   "not measured" instead of the IMD3 that shows the fault. The bench now leaves out only the
   figures that the data can't give, says why on its error output, and still fills the tables
   and runs the two tones. It exits non-zero only when a simulation fails or a file can't be
   read. With the fault the model's HP IMD3 reads -16.4 dBc at tt (model bench, tt).

Icarus string comparisons
   The model's driver compared string variables filled by ``$value$plusargs``, which Icarus 13
   compiles but evaluates with "operand width mismatch" errors, so every mode read as the first
   branch of the case. The names are now packed vectors, which Icarus compares with string
   literals as numbers, and the driver checks the decoded mode on every step.

HP P1dB low with low passives at 3.0 V and 85 C
   Run at corners that cross the passives against the transistors, HP P1dB read 12.6 dBm at ss,
   3.0 V, 85 C with low resistors and capacitors, and 13.7 dBm at ff with the same (hp_sweep,
   ss_hot_rclow and ff_hot_lv). The main stack's bias leg was a copy of the constant-gm
   reference plus a Vgs/R current, and together they follow the poly sheet resistance at about
   1/R\ :sup:`1.5`, so with low resistors the stack idled at 6.1 mA, near class A, and its gain
   sagged from small signals on. Re-mixing the reference copy and the Vgs/R current, in a scratch
   operating-point deck over all eleven corners, never brought the ss_hot_rclow current below
   1.28 times ss_hot's. The main leg now has its own reference with no resistor in it, a
   self-cascode loop whose current is a multiple of the nfets' specific current. The stack idles
   at 4.26 mA at ss_hot_rclow against 4.24 mA at ss_hot, and HP P1dB is 14.74 and 14.70 dBm at
   the two crossed corners (hp_sweep). The driver's leg is unchanged.

Threshold step moved by the comparator's clock gate
   With the comparator's first clock inverter made a NAND with DET_EN, so that the latch rests
   while the detector is off, the detector step at -6 dBm read 15.90 mV against 15.15 mV, and
   the trip point moved from -6.00 to -6.25 dBm (threshold, tt). Halving the old inverter's
   pull-down did not move the step (15.15 mV), so the shift comes with the gate's own devices
   on the clock node, which change the latch's kickback onto VDET and VREF near the trip point.
   The tester's threshold step is taken from this bench at tt, so both the threshold bench and
   the chip harness now use 15.90 mV, and the trip reads -6.00 dBm again (threshold, tt).

HP input return loss above -10 dB
   The HP input returned -7.8 dB (ff_cold) to -9.1 dB (ss_hot) at 900 MHz (sparams). Its real
   part was already 50 to 56 ohm, but the 2 pF coupling cap and the gate left 38 to 45 ohm of
   capacitive reactance. Each attempt was read first on the HP half of the sparams deck at every
   corner. Attempts:

   1. A larger coupling cap alone. At 10 pF the input came to -17.3 dB at tt and -20.1 dB at
      ss_hot, but only to -12.1 dB at ff_cold, because the driver's higher gain there pulls the
      feedback's input resistance down to 34 ohm. A 200 ohm termination hardly moved it
      (-12.2 dB), so the cap alone was dropped.
   2. A series 5.6 nH inductor between the switch's HP throw and the driver, with the coupling
      cap at 3 pF. The input returned -20.2 dB (ss_hot) to -29.5 dB (tt), but the HP gain rose by
      1.2 to 2.3 dB and the HP IMD3 fell to -28.5 dBc at ss_hot and -28.6 dBc at ss_cold
      (two_tone), from -29.9 and -30.6 dBc. A matched source presents a lower impedance to the
      driver's gate, which lowers the loop gain of the shunt feedback, and the larger cap lowers
      it further. With the cap back at 2 pF and 7.4 nH, ss_hot still lost 0.6 dB (-29.2 dBc).
   3. The 7.4 nH inductor, the coupling cap at 2 pF, and the feedback resistor down from 607 to
      520 ohm to restore the loop gain. The input returns -16.7 dB (ff_hot) to -21.3 dB
      (ss_cold), and the HP IMD3 is -29.9 dBc at ss_hot and -30.1 dBc at ss_cold (two_tone). The
      HP gain is 0.5 to 0.8 dB below its old figure at each corner (sparams). K stays above 95
      below 500 MHz at every corner, so the 150 ohm termination stays. This design is kept.

Solver and timing levers that moved the figures
   Cutting the RF benches' CPU, fifteen of the levers tried were dropped, because they moved a
   figure too far or saved too little. Among them, device bypass at the usual reltol moved HP
   P1dB by 0.07 dB (hp_sweep, tt), 40 ps steps moved the LP gain by 0.06 dB (lp_sweep, tt), and
   30 ns LP steps moved LP P1dB in hp_stress by 0.04 dB (hp_stress, tt). doc/bench_cpu.rst lists
   every one with its run, and the levers that were kept.

Harmonic trap network not kept
   The four notes that follow belong to the trap network that was built to take the second harmonic
   off RFOUT: a 1.08 pF and 7 nH series trap from the main drain to VSS at 1.83 GHz, a 2.5 pF drain
   shunt, a 6.08 nH series inductor with a 0.57 pF third-harmonic notch across it, a 20 pF DC
   block, a 10.57 nH choke, stack taps at 0.884 and 0.654 of VDD, gate caps of 2.13 and 0.18 pF,
   and the L-C-L-C network retuned to 31.73 nH, 0.81 pF, 10.69 nH and 15 pF. It held the second
   harmonic at -31.0 dBc or less and the third at -49.2 dBc or less at 13 dBm at every corner, with
   0.31 dB of network loss at tt, but it missed the 2.2 V stress row at both fast corners (2.24 V,
   hp_stress) after the three attempts in the last of these notes, with ss_hot's P1dB at 14.3 dBm.
   A row of the specification that is met may not be missed, so the shunt-L, series-C match stays,
   the project rows hp_h2 and hp_h3 stand pending with these figures, and the network waits for a
   ceiling on the drive at the fast corners. With the old match the second harmonic is -9.5 to
   -10.4 dBc and the third -30.5 to -38.0 dBc (hp_sweep, every corner).

Drain ringing behind the first low-pass network
   The first trap and low-pass network had nothing but the trap at the drain: a 3 nH trap, the
   series inductor, and a 2 pF shunt at its far end. Above the second harmonic the trap inductor
   and the stack's own 0.43 pF form a parallel resonance near 5.5 GHz with nothing resistive
   across it, and the drain rang on every cycle, up to 7.9 V at 17.4 dBm (hp_sweep with the drain
   probed, tt). A capacitor across the series inductor, which puts a notch at the third harmonic,
   still left 7.0 V. The network now has a shunt capacitor at the drain, which holds the drain
   under about 50 ohm from the third harmonic up, and a larger trap inductor with a smaller
   capacitor, which leaves the choke less to tune. With 3 pF the drain peaked at 5.8 V at the same
   output.

Fast corners inductive with the choke tuned at the slow corners
   Tuning the choke to resonate with the slow corners' MIM values, where P1dB is tightest, left
   the fast corners 6.7 mS inductive. HP PAE at 13 dBm fell to 24.4 % at ff_hot, and ff_cold's
   swing at P1dB rose from 3.05 to 3.16 V (hp_sweep with the stack nodes probed). The choke is
   tuned at tt.

LP branch loaded by the HP network
   In LP the main stack is off, and the choke, the trap and the drain shunt form a tank that sits
   near resonance at 900 MHz. Through the series inductor and the DC block it put 7 to 23 mS of
   capacitance and up to 3.5 mS of loss on RFOUT, against -8 mS and 0.4 mS for the old match, most
   at ss_hot, where the MIM values are high. With a 64 ohm load line, LP gain at ss_hot fell from
   about 12.7 to 7.6 dB (sparams, S21 at 900 MHz) and LP IMD3 to -19.0 dBc (two_tone, ss_hot). A
   retune of the L-C-L-C network alone brought IMD3 back to -25.3 dBc (two_tone, ss_hot). The
   load line is now 60 ohm, which lowers the step-up ratio and moves the LP-state tank away from
   resonance, and the drain shunt is 2.5 pF instead of 3. That cuts the LP loading to 6 to 18 mS
   and 2.1 mS at most, and the retuned L-C-L-C network puts about 180 ohm on the bypass drain at
   ss_hot. LP IMD3 is then -28.9 dBc at ss_hot (two_tone). The lower load line costs about 0.3
   points of HP PAE at ff_hot.

Peak Vds at the fast corners with the trap
   With the trap the drain is a sine that peaks at VDD plus the swing, so the three devices share
   about 3.6 V plus the swing at the fast corners' P1dB, and at 3.6 V the stack compresses late,
   near its knee. Attempts at the 2.2 V row:

   1. The new network on the old split (taps at 0.93 and 0.61 of VDD, gate caps 1.6 and 0.25 pF)
      at 60 ohm. ff_cold compressed at 19.3 dBm with 3.25 V of swing and the worst device at
      2.47 V, ff_hot at 17.6 dBm with 2.27 V (hp_sweep with the stack nodes probed, ff_cold and
      ff_hot).
   2. Top gate cap cut to 0.12 pF, middle one to 0.8 pF, top tap at 0.90. The top gate then
      follows the drain, so the top device runs short of gate drive at the current peak and the
      stack compresses earlier. ff_cold's P1dB fell to 16.6 dBm with 2.64 V of swing, but the
      worst device was still at 2.34 V (the middle one) and ss_hot's P1dB fell to 12.6 dBm
      (hp_sweep with the stack nodes probed, ff_cold and ss_hot).
   3. Both taps, both gate caps and the load line (58 to 72 ohm) varied together over about 40
      combinations at ff_cold, ff_hot and ss_hot, with a linear fit of the seven figures around
      the best ones. ff_cold's swing at P1dB and ss_hot's P1dB move together, by about 0.35 dB of
      ss_hot per 0.1 V of ff_cold, and the fit puts the best balance at 14.0 dBm at ss_hot near
      2.22 V at both fast corners. At ff_hot the bottom device takes the most: it rests at about
      1.65 V, as at ff_cold, but takes about a quarter of the swing against a sixth at ff_cold. The
      taps at 0.884 and 0.654 of VDD with 2.13 and 0.18 pF give 2.24 V at ff_cold (18.3 dBm) and
      at ff_hot (16.6 dBm) with ss_hot at 14.3 dBm (hp_stress and hp_sweep, each corner).

   The row is missed by 0.04 V at both fast corners and the work stopped there. A split with
   2.21 V at ff_cold (taps at 0.879 and 0.641, top gate cap 0.178 pF) put ss_hot at 13.9 dBm and
   left ff_hot at 2.24 V (hp_sweep with the stack nodes probed), so the two locked rows cannot
   both hold with the taps and gate caps alone. The fast corners need a ceiling on the drive,
   which the driver does not give: at ff_cold's P1dB it swings the main gate by 0.85 V and has
   compressed by only 0.2 dB (hp_sweep with the driver output probed, ff_cold).

   With this split the fast-corner P1dB is 18.3 dBm at ff_cold and 16.6 dBm at ff_hot, set by the
   stack, and the worst device reaches 2.1 V at about 17.4 dBm at ff_cold and 12.9 dBm at ff_hot,
   where the bottom device rests high (hp_stress). Into a mismatched load at the drive for 14 dBm,
   every device stays within 2.2 V up to VSWR 1.5 on the swept grid at both fast corners, and up to
   about 1.8 (ff_cold) and 1.7 (ff_hot) between grid points (load_vswr).

Selftest over its CPU share
   The selftest took 459 s at tt against 57 s for hp_sweep, because the tester's tone ran through
   both tests and ngspice took 8 to 20 time points a carrier cycle under it. Three levers were
   tried. A pulsed tone, on only from the HP state through the OFF decision of the test from HP
   and for 355 ns before every other decision, took the deck from 93,081 to 58,324 time points.
   A clock made as a squared sine in place of a pulse source, whose four breakpoints a period each
   cut the step to a tenth, took it to 51,247. The trtol and reltol levers of the first round cut
   a quarter of the iterations but moved the detector 5 to 6 % off a run held to 25 ps steps.
   About 80 % of the remaining time points lie under the tone that the decisions need, so the deck
   stays at about 4.2 to 5.4 times hp_sweep's CPU against three (selftest and hp_sweep, tt,
   doc/bench_cpu.rst).

Model, two_tone and bypass_load over their CPU shares
   The second round took the model from 249,686 to 203,474 iterations at tt, two_tone from
   114,448 to 92,355 and bypass_load from 124,974 to 79,158, but each still takes more than its
   share. Every further lever moved a figure past its tolerance: 45 ps or trtol 40 in the model's
   HP runs moved HP P1dB or IMD3, 50 ps in two_tone moved HP IMD3 by 0.5 dB at ff_cold, and
   shorter or coarser steps in bypass_load moved its P1dB by 0.04 to 0.07 dB at ss_hot or ff_cold
   (doc/bench_cpu.rst, the RF decks, second round).
