# caystack

caystack is a 900 MHz dual-mode power amplifier macro for a sub-GHz transceiver on SKY130. A
two-stage stacked-FET path (a 2-stack driver and a 3-stack main stage of nfet_01v8 in deep n-well
pockets) carries the high-power mode (HP). In the low-power mode (LP) the signal bypasses that path
entirely: a small 2-stack stage drives a high-impedance L-C-L-C network and a stacked series switch
onto the same output. A self-test sequencer, an output detector and a latched comparator give a
go/no-go test of the off, LP and HP states in production.

```
          +-- SPDT HP throw --> series L --> driver (2-stack) --> choke --> main (3-stack) --> L-match --+
RFIN -----+                                                                                              +--> RFOUT
          +-- SPDT LP throw --> step-up L --> bypass (2-stack) --> L-C-L-C --> S1 (3-stack series) ------+     |
                                                                                |                              |
                                                                       S2 (2-stack shunt)    detector <--------+
MODE, TEST, CLK, RST_N --> pa_ctrl --> arms and bias enables      comparator (VTHP, VTHN) --> PASS, DONE
```

## Results

Every figure below is from one clean-clone CI run (`.ci/run`, with an empty HOME) at commit
d234b33, which ran `signoff run` of signoff/lpcore.toml and signoff/pa.toml at the five locked
corners. The benches that run pa_core or pa_chip simulate the schematic of every block but
pa_lpcore, which is Magic's extraction of the drawn core with its gate fingers merged. threshold
runs the detector and comparator schematics alone, lpcore_gain runs the extracted core with its
inductors and the bias block, and the model rows come from pa_model with tables that the model
bench made on the same netlists at each corner. A run leaves the whole table in
build/signoff/pa/spec/table.md. The run ended as follows, with 28 of 30 rows of pa met and every
planted fault caught (3 of 3 in pa, 1 of 1 in lpcore):

```
SIGNOFF PASS lpcore: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN pa (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The two open rows are the project's harmonic rows, hp_h2 and hp_h3, which stand in
signoff/pending with the reason why the first output match stays.

| Row | Limit | Worst (corner) | Source |
|---|---|---|---|
| function_typ, smaller gain at -25 dBm (tt) | 0 dB or more | 14.6 dB | schematic, extracted LP core |
| function, PASS bits from HP and from off | 3 | 3 (every corner) | schematic, extracted LP core |
| function_mismatch, 8 samples | 3 | 3 in every sample | schematic, extracted LP core |
| bias_startup | 2 us or less | 0.57 us (ss_hot) | schematic, extracted LP core |
| hp_p1db | 14 dBm or more | 15.4 dBm (ss_hot) | schematic, extracted LP core |
| hp_vds_peak, at the larger of P1dB and 14 dBm | 2.2 V or less | 2.15 V (ff_hot) | schematic, extracted LP core |
| hp_pae at 13 dBm | 25 % or more | 27.6 % (ff_hot) | schematic, extracted LP core |
| hp_bypass_delta | 0.3 dB or less | 0.20 dB (ff_cold) | schematic, extracted LP core |
| hp_p1db_stretch (stretch, tt) | 17 dBm or more | 17.2 dBm | schematic, extracted LP core |
| lp_pae at 3 dBm | 10 % or more | 19.6 % (ff_hot) | extracted LP core |
| lp_idle (tt) | 3 mA or less | 2.77 mA | extracted LP core |
| lp_gain_stretch (stretch) | 10 dB or more | 12.7 dB (ss_hot) | extracted LP core |
| hp_k, hp_delta | K above 1, delta below 1 | 3.97 (ss_cold), 0.65 (ff_cold) | schematic, extracted LP core |
| lp_k, lp_delta | K above 1, delta below 1 | 6.05 (ff_cold), 0.953 (ff_hot) | extracted LP core |
| hp_imd3, 5 dBm per tone | -28 dBc or less | -30.2 dBc (ss_cold) | model |
| lp_imd3, -5 dBm per tone | -28 dBc or less | -31.3 dBc (ss_hot) | model |
| model_hp_p1db, model against transistors | 0.5 dB or less | 0.14 dB (ss_hot) | model, schematic |
| model_lp_p1db, model against transistors | 0.5 dB or less | 0.03 dB (ff_cold) | model, extracted LP core |
| logic_bench, failures | 0 | 0 | RTL and model |
| logic_reset, unknown outputs | 0 | 0 | RTL |
| flow_setup, flow_hold, slow and fast, 5 % derate | 0 ns or more | 37.42 ns, 0.21 ns | routed pa_ctrl |
| flow_route, routing violations | 0 | 0 | routed pa_ctrl |
| hp_s11 (project), HP input return loss at 900 MHz | -10 dB or less | -16.9 dB (ff_hot) | schematic, extracted LP core |
| hp_h2 (project, pending), second harmonic at 13 dBm | -30 dBc or less | -9.5 dBc (ss_cold), missed | schematic, extracted LP core |
| hp_h3 (project, pending), third harmonic at 13 dBm | -35 dBc or less | -30.5 dBc (ss_hot), missed | schematic, extracted LP core |
| hp_imd3_transistor (project), 5 dBm per tone | -28 dBc or less | -30.0 dBc (ss_hot) | schematic, extracted LP core |
| lp_imd3_transistor (project), -5 dBm per tone | -28 dBc or less | -31.2 dBc (ss_hot) | extracted LP core |
| hp_idle_mismatch (project, tt), sigma over mean | 0.067 or less | 0.060 | schematic, extracted LP core |
| arm_overlap (project) | 0 ns | 0 ns (every corner) | schematic, extracted LP core |
| threshold_error (stretch) | within 1.5 dB | 1.25 dB (ff_hot) | schematic |
| lp_core_gain (project, signoff/lpcore.toml) | 10 dB or more | 12.5 dB (ss_hot) | extracted LP core, schematic bias |

The model's IMD3 against the transistors' (tools/model_gap.py, printed by the same run):

| Corner | HP model | HP transistors | HP difference | LP model | LP transistors | LP difference |
|---|---|---|---|---|---|---|
| tt | -33.31 dBc | -33.14 dBc | -0.17 dB | -37.01 dBc | -36.84 dBc | -0.17 dB |
| ss_hot | -30.35 dBc | -29.97 dBc | -0.38 dB | -31.29 dBc | -31.23 dBc | -0.06 dB |
| ss_cold | -30.19 dBc | -30.16 dBc | -0.03 dB | -36.70 dBc | -36.51 dBc | -0.19 dB |
| ff_cold | -48.95 dBc | -49.45 dBc | +0.50 dB | -34.78 dBc | -34.52 dBc | -0.26 dB |
| ff_hot | -41.11 dBc | -39.49 dBc | -1.62 dB | -36.26 dBc | -36.15 dBc | -0.11 dB |

The typical figures, from the same run, are these.

| Figure at tt | HP | LP | Bench |
|---|---|---|---|
| Small-signal gain | 24.2 dB | 14.7 dB | hp_sweep, lp_sweep |
| Output P1dB | 17.2 dBm | 3.0 dBm | hp_sweep, lp_sweep |
| PAE, all supplies | 30.8 % at 13 dBm | 24.6 % at 3 dBm | hp_sweep, lp_sweep |
| IMD3, 4 MHz spacing, transistors | -33.1 dBc at 5 dBm per tone | -36.8 dBc at -5 dBm per tone | two_tone |
| Gain deviation at 5 and 11 dBm output | -0.00 dB, 0.32 dB | | hp_sweep |
| Second and third harmonic at 13 dBm | -9.8 dBc, -36.5 dBc | | hp_sweep |
| Input return loss at 900 MHz | -19.3 dB | -16.7 dB | sparams |
| Quiescent current | 4.69 mA (VDD), 3.00 mA (VDDM) | 2.77 mA, all supplies | bias_startup, lp_idle |

The HP output match is a shunt L and series C, so it passes the second harmonic, and the benches
count the 900 MHz component. The main stack's quiescent current runs from 4.15 mA (ss_cold) to
5.72 mA (ff_cold) against 4.69 mA at tt (bias_startup, VDD current with the stack divider). The
bias budget's 20 % is missed at ff_cold by about 2 points (see the design review). Its main leg
has its own resistor-free reference, so it no longer follows the sheet resistance, and HP P1dB
holds 14 dBm at the corners that cross the passives against the transistors
(doc/crossed_corners.rst).

The CI run took 1,393 s of wall time and 133 CPU-minutes (7,863 s user and 102 s system) on 8
cores. Each deck's CPU below is the wall time of its single-threaded runs in that CI, from each
run folder's first and last file, against the architecture's CPU table.

| Deck or step | Runs | Each run | Sum | Share |
|---|---|---|---|---|
| selftest | 5 corners, 8 samples | 246 to 386 s (tt 294 s) | 60.5 min | 39 |
| model | 5 | 204 to 217 s | 17.5 min | 15 |
| hp_sweep, lp_sweep, hp_stress, bypass_load, two_tone, tone | 5 (hp_stress 2) | 53 to 80, 54 to 72, 53 to 56, 62 to 77, 79 to 100 and 35 to 39 s | 28.6 min | 30 |
| threshold, lp_idle, sparams, bias_startup | 5, 1, 5 and 13 | 26 to 36, 11, 2 to 3 and 8 to 14 s | 5.5 min | 10 |
| flow, logic, reset | 1 each | 178, 1 and 0 s | 3.0 min | 5 |
| main_bias_mirror_tenth (reruns the model) | 5 | 129 to 144 s | 11.5 min | 15 |
| main_bias_mirror_tenfold (hp_sweep), test_lost_in_break (logic) | 5 and 1 | 50 to 66 s and 1 s | 4.9 min | 6 |
| signoff/lpcore.toml: extraction, LVS, lpcore_gain, DRC, its fault | 1, 1, 5, 1, 1 | 4, 4, 31 (all five), 40 and 7 s | 1.4 min | 10 for DRC, LVS and extraction, 12 for the drawn cells' rows |

The selftest takes about 5 times hp_sweep's CPU at tt (294 against 59 s) against 3 in the table,
and the model about 3.5 CPU-minutes a corner against 3, after the levers that doc/bench_cpu.rst
records. The whole run stays under 160 CPU-minutes because the drawn cells' configurations and the
planned limiter do not exist yet.

## Blocks

| Cell | What it holds |
|---|---|
| pa_spdt | input SPDT, one series and one shunt device per throw, local complements |
| pa_driver | 2-stack driver on VDDM, shunt feedback and a 150 ohm termination for a resistive input, bias replica |
| pa_main | 3-stack main stage on VDD (bottom device 0.25 um long), stack gate and Miller caps, bias replica |
| pa_lpcore | bypass 2-stack on VDDM, S1 series arm (3-stack), S2 shunt arm (2-stack), arm drivers; drawn |
| pa_bias | constant-gm reference with start-up and power-down; driver leg from a reference copy plus a Vgs/R current; main leg from its own resistor-free self-cascode reference |
| pa_detector | capacitive tap at RFOUT, source-follower rectifier and matched replica |
| pa_comparator | two equal input pairs, clocked latch whose clock rests while DET_EN is low, SR latch |
| pa_bypass | parent: pa_lpcore with its input step-up inductor and L-C-L-C network |
| pa_core | parent: all analog blocks, the HP input inductor, the chokes, the output match and the stack dividers |
| pa_chip | parent: pa_core with pa_ctrl co-simulated and a kit buf_2 on every logic output |
| pa_ctrl | SystemVerilog mode decode with an 8-clock break-before-make, and the self-test sequencer |

Inductors are lumped, with a series resistor for Q = 30 at 900 MHz, and live in the parents.

## Supplies and pins

| Pin | Meaning |
|---|---|
| VDD | 3.3 V (3.0 to 3.6 V), main stage and its stack dividers |
| VDDM | 1.8 V (1.60 to 1.95 V), driver and bypass stage |
| VDDL | 1.8 V (1.60 to 1.95 V), bias, detector, comparator, logic, switch gates |
| RFIN, RFOUT | 50 ohm ports |
| MODE1, MODE0 | 00 off, 01 LP, 10 HP, 11 off |
| TEST | a rising edge starts the self-test: hold TEST low, then high, for one CLK period each (50 ns at 20 MHz) plus the first synchroniser flop's setup and hold, or no CLK edge may see the pulse and no test starts. TEST to DONE takes 3.84 us from HP with MODE 10 held 2 us or more, and up to 5.49 us, the figure from OFF, when raised sooner after OFF (logic bench, RTL) |
| CLK, RST_N | 20 MHz clock, asynchronous active-low reset |
| VTHP, VTHN | detector threshold, set by the tester: the self-test result holds with VTHN at 0.8294 V (the replica follower's output at tt) and VTHP 15.9 mV above it (the tt detector step for -6 dBm at RFOUT) at every corner, and a 900 MHz tone of -8 dBm available at RFIN from 355 ns before the comparator latches each decision until the clock that takes it (selftest bench) |
| PASS2..0, DONE | self-test result, valid while DONE is high |

## Building and checking

The project needs the tools of this machine's chip kind: ngspice 45 with its Icarus co-simulation
library, Icarus Verilog, Python 3 with NumPy, scikit-rf, pytest and the klayout module, Magic and
Netgen (which the sign-off command runs), Yosys and OpenROAD with the stock OpenROAD flow scripts
under `$FLOW_HOME` (for pa_ctrl's flow), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every row of the specification. `make datasheet-plots` also needs
matplotlib. Only a last line of `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every failure is on the list in signoff/pending, which
the test command prints.

| Command | What it does |
|---|---|
| `make check` | the test command: the older RTL bench, measurement tests, the LP core's layout and extraction, then `signoff run` of signoff/lpcore.toml and signoff/pa.toml, and the model's IMD3 beside the transistors' |
| `make typ` | gain, output P1dB and PAE of both modes at tt, and every row that tt misses |
| `make layout` | draws pa_lpcore (build/gds), extracts it with Magic and merges its gate fingers (build/extracted) |
| `make layout-png` | redraws doc/pa_lpcore_layout.png from the GDS |
| `make rtl` | compiles pa_ctrl for ngspice's d_cosim |
| `make model` | compiles pa_model with its sweep and two-tone driver |
| `make vswr` | the load-mismatch sweep at 3.6 V and both fast corners, outside CI (build/vswr) |
| `make datasheet-plots RUN=...` | redraws the datasheet's curves from a sign-off run's spec folder |
| `make test-rtl`, `make test-py` | the older self-checking RTL bench of pa_ctrl, the measurement tests |

Run one bench at one corner while designing, for example
`signoff sim signoff/pa.toml hp_sweep --corner ss_hot`. CI runs `.ci/run`, which installs the
Python packages and calls `make check`.

## Layout of the LP core

pa_lpcore is drawn by layout/pa_lpcore.py, a short klayout.db script, and the GDS is built, never
committed. The signal runs left to right: the bypass stack with its replica, BYP_DRAIN and NET_OUT
on the edge that faces the L-C-L-C network, then S1's three devices in a row to RFOUT, with S2
beside them. Each device sits in its own deep-n-well pocket. signoff/lpcore.toml holds the cell to
zero DRC errors (KLayout and Magic), an LVS match and one row on the cell alone, the LP gain of
pa_bypass between 50 ohm ports (lpcore_gain). Magic writes the pocket junctions as capacitors, so
the cell has no pocket diodes. Every bench of signoff/pa.toml simulates Magic's extraction with its
gate fingers merged by tools/merge_fingers.py, which keeps every extracted capacitor.

![pa_lpcore layout](doc/pa_lpcore_layout.png)

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| tone | pa_chip, -25 dBm, MODE off, LP, HP | hp_gain_db, lp_gain_db, min_gain_db, arm_overlap_ns |
| hp_sweep | pa_core, input power stepped | gain_db, p1db_dbm, pae_13dbm_pct, gain_dev_5dbm_db, gain_dev_11dbm_db, h2_dbc, h3_dbc |
| lp_sweep | pa_core, input power stepped | gain_db, p1db_dbm, pae_3dbm_pct |
| two_tone | pa_core, 898 and 902 MHz at 5 dBm (HP) and -5 dBm (LP) per tone out | hp_imd3_dbc, lp_imd3_dbc, each with the per-tone output it was taken at |
| hp_stress | pa_core in HP at the larger of P1dB and 14 dBm, and in LP at its P1dB | vds_peak_v, rf_vds_peak_v, drain_swing_v, lp_vds_peak_v, switch_vgs_peak_v |
| bypass_load | pa_core with and without pa_bypass | p1db_delta_db |
| lp_idle | pa_chip in LP, no RF | current_ma |
| sparams | pa_core, 0.1 to 3 GHz | hp_k_min, hp_delta_max, lp_k_min, lp_delta_max, hp_s11_db, lp_s11_db, and S11's worst from 850 to 950 MHz (hp_s11_band_db, lp_s11_band_db) |
| bias_startup | pa_core, supplies ramped from 0 in HP, then off and HP | settle_us, the worse of power-up and re-enable; vdd_ma and vddm_ma in HP |
| selftest | pa_chip, TEST from HP and from off, the tester's tone pulsed before each decision | pass_bits, VDET - VREF at the six decisions |
| threshold | detector and comparator, RF stepped | threshold_error_db |
| lpcore_gain | pa_bypass with the bias block, between 50 ohm ports (signoff/lpcore.toml) | gain_db, ibias_ua |
| model | pa_core stepped per mode, then pa_model in Icarus | hp_imd3_dbc, lp_imd3_dbc, hp_p1db_error_db, lp_p1db_error_db, per-mode idle currents, off_gain_db |
| logic | pa_ctrl and pa_model in Icarus, stand-in tables, behavioural detector | failures, checks, test_time_off_us, test_time_hp_us |
| reset | pa_ctrl in Icarus from reset, seeded inputs | unknown_outputs |
| flow | pa_ctrl through the stock OpenROAD flow on sky130hd | setup_slack_ns, hold_slack_ns, route_violations, area_um2 |

The sweeps, stress, two-tone, bias, bypass and S-parameter benches hold each control pin with a kit
buf_2 from a static level, because the logic does not act during them (see doc/design_review.rst).
hp_idle_mismatch runs bias_startup over 8 mismatch samples at tt and bounds the VDD current in
HP, nearly all of it the main stack's, to a sigma of 6.7 % of its mean, so that three sigma stays inside the bias
budget's 20 %. doc/crossed_corners.rst records one run of each block's shortest bench at corners
that cross the locked ones. doc/bench_cpu.rst gives the solver settings and step timing that keep
the RF decks' CPU down, with each deck's time and figures before and after them.

## Model

model/pa_model.sv is a real-number complex-envelope model of the whole PA. The output envelope is
the input envelope times 10^(G(P)/20) and turned by Phi(P), where P is the available input power
and G and Phi are the active mode's AM-AM gain and AM-PM phase, read from a table and interpolated
by monotone cubic segments. The mode is decoded from the arms and enables that pa_ctrl drives, and
any other state, OFF included, passes the off-state leakage from its own table. Envelopes are in
sqrt(mW), so that |a|^2 is the power in mW.

The tables are never committed. At each corner the model bench (benches/model.py) steps pa_core
in HP and LP through 2 dB steps from -25 dBm, with two small-signal steps below, and in OFF at -20
and -8 dBm, and writes one table per mode into its run folder. It then sweeps each mode again in
0.25 dB steps within 2 dB of the coarse P1dB for the transistors' own P1dB, and runs the model in
Icarus for a single-tone sweep (the model's P1dB) and for two tones 4 MHz apart, from which it
takes IMD3 at 5 dBm (HP) and -5 dBm (LP) output per tone. The P1dB errors are absolute
differences. `make signoff` and `make check` print the model's IMD3 beside the two_tone bench's
transistor figure at each corner (tools/model_gap.py), which shows how far the memoryless model
can be trusted.

## Logic

The logic bench (benches/logic_tb.sv) runs pa_ctrl with pa_model and a behavioural detector and
comparator in Icarus. It sweeps the input power in both modes, changes MODE through every pair of
states and code 11, raises TEST from OFF, LP, HP and during breaks, resets in the middle of a test,
and checks every break-before-make interval, EN_REF, every PASS bit and DONE, with the part intact
and with each path broken. Its tables are a smooth stand-in written by benches/logic_tables.py at
run time, because no analog corner bears on the logic. The reset test (benches/reset_tb.sv) fails
on any unknown output from reset on, and the flow (benches/flow.sh) runs pa_ctrl through the stock
OpenROAD flow on sky130hd at 20 MHz with the slow and fast libraries and a 5 % derate
(flow/config.mk, flow/constraint.sdc).
