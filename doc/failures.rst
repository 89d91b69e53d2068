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
   out of every schematic (see the design review, finding 15).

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

HP P1dB low at the fast corners (still open)
   At ff_cold the HP gain sags from small signals on, by 1 dB at about 10 dBm of output (P1dB
   9.6 dBm, hp_sweep ff_cold, first design). The main stage's own gate-to-drain gain compresses
   while its gate swings under 0.1 V, so the short devices' gm saturates at that bias. The
   replica sat at Vds = Vgs while the bottom device sees about 1.1 V, so channel-length modulation
   runs the stack well above the replica's ratio. Attempts so far:

   1. Replica 1:120 to 1:80 at a larger width, load 70 to 60 ohm: 14.7 dBm at ff_cold and
      17.9 dBm at tt, read against the gain at -30 dBm from total output power (hp_sweep).
   2. Replica 1:60: ff_cold fell to 11.3 dBm and the gain at ss_hot expanded by 4 dB without
      compressing inside the sweep, so attempt 1 was kept.

   Two measurement fixes then moved the ff_cold figure down: the sweeps now start at -45 dBm,
   because at ss_hot the gain still expands between -30 and -25 dBm and at ff_cold it already
   sags there, and they count the 900 MHz component only, since the shunt-L output match passes
   the second harmonic at -13 dBc. With the driver's input termination added, P1dB reads
   11.9 dBm at ff_cold and 12.9 dBm at ff_hot against 14 dBm (hp_sweep), and hp_p1db is pending.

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
   buffers on the control pins (design review, finding 16), 60 to 90 seconds each.
