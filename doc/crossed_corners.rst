Crossed corners
===============

The locked corners move the passives and the supply with the transistors. The slow corners have
high resistance and capacitance at 3.0 V, and the fast corners have low resistance and capacitance
at 3.6 V. The specification's ranges let each of these move on its own, so we ran six crossed
corners to see whether a block leans on a pairing that the locked corners never break. These runs
are outside CI and were made once. They are not rows of the sign-off, and the locked corners stay
as they are.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDM, VDDL
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 3.6 V
     - 1.95 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 3.0 V
     - 1.60 V
     - 85 C
     - low
   * - ss_cold_rclow
     - ss
     - 3.0 V
     - 1.60 V
     - -40 C
     - low
   * - ss_hot_rclow
     - ss
     - 3.0 V
     - 1.60 V
     - 85 C
     - low
   * - ff_cold_rchigh
     - ff
     - 3.6 V
     - 1.95 V
     - -40 C
     - high
   * - ff_hot_rchigh
     - ff
     - 3.6 V
     - 1.95 V
     - 85 C
     - high

ss_cold_hv is the slow and cold corner at high supply (at 3.0 V and 1.60 V it is the locked
ss_cold), and ff_hot_lv is the fast and hot corner at low supply. The last four set the passives
against the transistors.

How they were run
-----------------

Each bench ran once at each corner, one run at a time, from the project's root::

    signoff sim crossed.toml BENCH --corner NAME --out DIR

crossed.toml is a scratch configuration of kind models kept outside the project. It holds the
``[library]``, the extracted pa_lpcore, ``[spice]`` and ``[[bench]]`` entries of signoff/pa.toml,
the six corners above in place of the locked ones, and copies of the locked rows of these benches.
bias_startup, sparams, hp_sweep, lp_sweep and threshold ran at every corner. hp_stress ran at the
three fast corners and at ss_cold_hv. The LP core is the finger-merged extraction, and every other
block is its schematic. The first run's figures are for the
main stage with its 600 um by 0.25 um bottom device, stack taps at 0.93 and 0.61 of VDD and the
off-state bleed. threshold ran on the same detector and comparator before the main stage's last
change, which it does not include. A run took 5 s (sparams) to 100 s (hp_stress) of CPU.

selftest and tone were not run. HP still gives 13.2 dBm or more at the self-test's -8 dBm drive at
every corner, LP gives 3.3 to 6.2 dBm (hp_sweep, lp_sweep), and the detector trips within
1.25 dB of the -6 dBm threshold (threshold), so each self-test decision keeps 8 dB of margin.

Results
-------

The table below is the first run, with the main stack biased from the constant-gm reference.
The HP benches were run again after the main leg moved to its own reference, and that run
follows it.

The limits are the specification's. Bias settles within 2 us, K is above 1 and the magnitude of
delta below 1, HP P1dB is at least 14 dBm and HP PAE at 13 dBm at least 25 %, LP PAE at 3 dBm is at
least 10 %, and the threshold error lies within 1.5 dB (a stretch row). The peak Vds row holds
2.2 V at 3.6 V and the fast corner, so it binds at ff_cold_rchigh and ff_hot_rchigh only.

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_startup, settling
     - sparams, K and delta, HP then LP
     - hp_sweep, P1dB and PAE
     - lp_sweep, PAE
     - threshold, error
     - hp_stress, peak Vds
   * - ss_cold_hv
     - 0.59 us, met
     - 3.04, 0.54 and 12.1, 0.95, met
     - 18.7 dBm, 28.3 %, met
     - 22.8 %, met
     - -1.25 dB, met
     - 2.16 V, no row at a slow corner
   * - ff_hot_lv
     - 0.50 us, met
     - 4.63, 0.46 and 10.3, 0.95, met
     - **13.7 dBm, missed**, 33.2 %
     - 27.0 %, met
     - 1.25 dB, met
     - not run, no row at 3.0 V
   * - ss_cold_rclow
     - 0.49 us, met
     - 4.57, 0.44 and 10.8, 0.95, met
     - 15.0 dBm, 33.5 %, met
     - 30.1 %, met
     - 0.25 dB, met
     - not run
   * - ss_hot_rclow
     - 0.53 us, met
     - 5.13, 0.46 and 11.6, 0.95, met
     - **12.6 dBm, missed**, 32.7 %
     - 27.1 %, met
     - 1.25 dB, met
     - not run
   * - ff_cold_rchigh
     - 0.58 us, met
     - 2.66, 0.54 and 7.61, 0.95, met
     - 19.2 dBm, 28.5 %, met
     - 22.4 %, met
     - -1.00 dB, met
     - 2.16 V, met
   * - ff_hot_rchigh
     - 0.62 us, met
     - 3.17, 0.55 and 10.1, 0.95, met
     - 18.0 dBm, 28.1 %, met
     - 20.7 %, met
     - 0.00 dB, met
     - 2.15 V, met

After the change of the main bias
---------------------------------

HP P1dB missed at ss_hot_rclow and ff_hot_lv because the main stack's bias followed the sheet
resistance. The main leg of pa_bias now comes from a self-cascode loop with no resistor in it,
and bias_startup, sparams, hp_sweep and hp_stress ran again at every crossed corner, one run at
a time in the same way. Nothing else changed, so lp_sweep and threshold were not run again.
bias_startup ran with the start-up sense on scm_h, as committed. The other benches ran with it on
scm_g, and they start from the same operating point (bias_startup gave the same currents with
both).

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_startup, settling and VDD current
     - sparams, K and delta, HP then LP
     - hp_sweep, P1dB and PAE
     - hp_stress, peak Vds and the output it is taken at
   * - ss_cold_hv
     - 0.48 us, 5.12 mA, met
     - 2.92, 0.54 and 12.1, 0.95, met
     - 18.4 dBm, 28.2 %, met
     - 2.12 V at 18.5 dBm, no row at a slow corner
   * - ff_hot_lv
     - 0.38 us, 4.63 mA, met
     - 5.20, 0.46 and 10.3, 0.95, met
     - 14.7 dBm, 33.4 %, met
     - 1.71 V at 14.7 dBm, no row at 3.0 V
   * - ss_cold_rclow
     - 0.39 us, 4.17 mA, met
     - 5.28, 0.44 and 10.8, 0.95, met
     - 16.2 dBm, 34.0 %, met
     - not run
   * - ss_hot_rclow
     - 0.43 us, 4.26 mA, met
     - 6.07, 0.46 and 11.6, 0.95, met
     - 14.7 dBm, 33.2 %, met
     - not run
   * - ff_cold_rchigh
     - 0.46 us, 5.70 mA, met
     - 2.33, 0.54 and 7.61, 0.95, met
     - 18.4 dBm, 28.0 %, met
     - 2.06 V at 18.5 dBm, met
   * - ff_hot_rchigh
     - 0.49 us, 5.36 mA, met
     - 2.80, 0.55 and 10.1, 0.95, met
     - 17.3 dBm, 27.8 %, met
     - 2.09 V at 17.3 dBm, met

The stack's current no longer follows the sheet resistance. It now moves with the supply corner
instead, 4.2 to 4.6 mA at 3.0 V and 5.1 to 5.7 mA at 3.6 V, because the new loop runs from VDDL.
The smallest margins are HP P1dB at ff_hot_lv and ss_hot_rclow (0.7 dB) and the peak Vds at
ss_cold_hv (0.08 V), and ss_cold_rclow expands 0.54 dB at 11 dBm before it compresses.

What missed and why
-------------------

HP P1dB with low passives at 3.0 V and 85 C (mended)
   The HP bias legs are set by poly resistors. The constant-gm reference follows 1/R\ :sup:`2`
   and the Vgs/R current follows 1/R, so with the kit's low sheet resistance the main stack idles
   at 5.7 to 6.1 mA, against 4.4 to 4.7 mA at the high-resistance corners (bias_startup). Near
   class A the main stage's gain sags from small signals on (0.76 dB down at 11 dBm output at
   ss_hot_rclow, hp_sweep), and at 3.0 V the middle device of the stack reaches its knee at the
   trough while the top device still holds 0.5 V (a scratch deck that probes each device,
   ss_hot_rclow). P1dB lands at a drain swing of 1.51 V (ss_hot_rclow) and 1.66 V (ff_hot_lv),
   short of the 1.9 V that 14 dBm needs. The low MIM capacitance also lifts the main stage's load
   from about 60 to 63 ohm by hand calculation, which costs about 0.2 dB more. ss_cold_rclow passes
   with 1.0 dB to spare. The raised stack taps took ss_hot_rclow from 11.7 to 12.6 dBm and ff_hot_lv
   from 12.9 to 13.7 dBm. A scratch copy with the main leg cut to 0.8 times as well gave 14.1 dBm
   at ss_hot_rclow (hp_sweep), but that would cost IMD3 at the locked slow corners. The main leg
   now has its own reference with no resistor in it, and P1dB is 14.7 dBm at both corners
   (hp_sweep, see the run after the change).

HP peak Vds at 3.6 V and cold (mended)
   With high passives the main stack idles at 4.4 to 4.5 mA, and at -40 C the HP gain expands by
   0.5 dB before it compresses (hp_sweep, ff_cold_rchigh). P1dB therefore lands at 19.2 dBm, where
   the stack is in voltage saturation with a drain swing of 2.8 V. With the stack taps at 0.89 and
   0.57 of VDD the top device took the largest share at the peak (about 2.29, 2.13 and 1.86 V from
   the top down, from the scratch deck), 2.29 V in all (hp_stress, ff_cold_rchigh), and 2.32 V at
   ss_cold_hv. Smaller stack-gate caps (1.6 to 0.8 pF and 0.25 to 0.15 pF) evened the peak but cost
   2.3 dB of P1dB at ss_hot_rclow, so the taps moved to 0.93 and 0.61 of VDD instead, which moves
   DC headroom from the top device to the bottom one. The peak is now 2.16 V at ff_cold_rchigh and
   at ss_cold_hv (hp_stress). The higher first tap raised the off stack's middle node to 2.2 V at
   3.6 V in LP and OFF, so a 93 kohm bleed now holds it at 1.7 to 1.8 V.

Other observations
------------------

The LP path compresses early with low passives. Its P1dB is 0.5 to 1.4 dBm at ss_hot_rclow,
ss_cold_rclow and ff_hot_lv, so lp_pae is taken 1.6 to 2.5 dB into compression there (lp_sweep).
No row bounds LP P1dB, and the two-tone rows were not run at these corners. The magnitude of delta
in LP is 0.945 to 0.953 at every corner, close to its bound of 1 as at the locked corners.
