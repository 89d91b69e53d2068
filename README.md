# caystack

caystack is a 900 MHz dual-mode power amplifier macro for a sub-GHz transceiver on SKY130. A
two-stage stacked-FET path (a 2-stack driver and a 3-stack main stage of nfet_01v8 in deep n-well
pockets) carries the high-power mode (HP). In the low-power mode (LP) the signal bypasses that path
entirely: a small 2-stack stage drives a high-impedance L-C-L-C network and a stacked series switch
onto the same output. A self-test sequencer, an output detector and a latched comparator give a
go/no-go test of the off, LP and HP states in production.

```
          +-- SPDT HP throw --> driver (2-stack) --> choke --> main (3-stack) --> 60 ohm L-match --+
RFIN -----+                                                                                      +--> RFOUT
          +-- SPDT LP throw --> step-up L --> bypass (2-stack) --> L-C-L-C --> S1 (3-stack series) -+     |
                                                                                |                       |
                                                                       S2 (2-stack shunt)  detector <---+
MODE, TEST, CLK, RST_N --> pa_ctrl --> arms and bias enables      comparator (VTHP, VTHN) --> PASS, DONE
```

## Results at typical

Schematic figures at tt (3.3 V, 1.8 V, 27 C), each from the named bench of `signoff run
signoff/pa.toml`. The sign-off table with every corner is build/signoff/pa/spec/table.md after a
run.

| Figure | HP | LP | Bench |
|---|---|---|---|
| Small-signal gain | 23.0 dB | 14.9 dB | hp_sweep, lp_sweep |
| Output P1dB | 17.3 dBm | 3.1 dBm | hp_sweep, lp_sweep |
| PAE, all supplies | 30.8 % at 13 dBm | 25.0 % at 3 dBm | hp_sweep, lp_sweep |
| Main drain swing at P1dB | 2.28 V | | hp_sweep |
| Gain at -25 dBm, logic acting | 23.3 dB | 14.8 dB | tone |
| Lowest K, highest delta, 0.1 to 3 GHz | 2.84, 0.50 | 12.9, 0.95 | sparams |
| P1dB change with the bypass branch | 0.056 dB | | bypass_load |
| Quiescent current, all supplies | | 2.76 mA | lp_idle |
| Bias settling, worse of power-up and re-enable | 0.52 us | | bias_startup |
| Self-test PASS bits from HP and from off | 3 of 3 | | selftest |
| Detector threshold error | 0.0 dB | | threshold |

Over all five corners every row of the specification that is built is met except HP P1dB at
the fast corners: 11.9 dBm at ff_cold and 12.9 dBm at ff_hot against 14 dBm, where the main
stack's gain sags from small signals on. That row is on the pending list with the attempts so
far in doc/failures.rst. The HP output match is a shunt L and series C, so it passes the second
harmonic (about -13 dBc at -25 dBm input, tone at tt); the benches count the 900 MHz component.

## Blocks

| Cell | What it holds |
|---|---|
| pa_spdt | input SPDT, one series and one shunt device per throw, local complements |
| pa_driver | 2-stack driver on VDDM, shunt feedback for a resistive input, bias replica |
| pa_main | 3-stack main stage on VDD (bottom device 0.25 um long), stack gate and Miller caps, bias replica |
| pa_lpcore | bypass 2-stack on VDDM, S1 series arm (3-stack), S2 shunt arm (2-stack), arm drivers; drawn |
| pa_bias | constant-gm reference with start-up and power-down; HP legs from a reference copy plus a Vgs/R current |
| pa_detector | capacitive tap at RFOUT, source-follower rectifier and matched replica |
| pa_comparator | two equal input pairs, clocked latch and SR latch |
| pa_bypass | parent: pa_lpcore with its input step-up inductor and L-C-L-C network |
| pa_core | parent: all analog blocks, the chokes, the output match and the stack dividers |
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
| TEST | a rising edge starts the self-test |
| CLK, RST_N | 20 MHz clock, asynchronous active-low reset |
| VTHP, VTHN | detector threshold, set by the tester |
| PASS2..0, DONE | self-test result, valid while DONE is high |

## Building and checking

The project needs the tools of this machine's chip kind: ngspice 45 with its Icarus co-simulation
library, Icarus Verilog, Python 3 with NumPy, scikit-rf, pytest and the klayout module, Magic and
Netgen (which the sign-off command runs), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges every row of the specification. Only a last line of `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every failure is on the list in signoff/pending, which
the test command prints.

| Command | What it does |
|---|---|
| `make check` | the test command: logic bench, measurement tests, the LP core's layout and extraction, then `signoff run` of signoff/lpcore.toml and signoff/pa.toml |
| `make typ` | gain, output P1dB and PAE of both modes at tt |
| `make layout` | draws pa_lpcore (build/gds), extracts it with Magic and merges its gate fingers (build/extracted) |
| `make layout-png` | redraws doc/pa_lpcore_layout.png from the GDS |
| `make rtl` | compiles pa_ctrl for ngspice's d_cosim |
| `make test-rtl`, `make test-py` | the logic bench in Icarus, the measurement tests |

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
| sparams | pa_core, 0.1 to 3 GHz | hp_k_min, hp_delta_max, lp_k_min, lp_delta_max, hp_s11_db, lp_s11_db |
| bias_startup | pa_core, supplies ramped from 0 in HP, then off and HP | settle_us, the worse of power-up and re-enable; vdd_ma and vddm_ma in HP |
| selftest | pa_chip, TEST from HP and from off | pass_bits, detector voltages |
| threshold | detector and comparator, RF stepped | threshold_error_db |
| lpcore_gain | pa_bypass alone between 50 ohm ports (signoff/lpcore.toml) | gain_db |

The sweeps, stress, two-tone, bias, bypass and S-parameter benches hold each control pin with a kit
buf_2 from a static level, because the logic does not act during them (see doc/design_review.rst).
hp_idle_mismatch runs bias_startup over 8 mismatch samples at tt and bounds the main stack's
quiescent current to a sigma of 6.7 % of its mean, so that three sigma stays inside the bias
budget's 20 %. The model, its benches, the logic's reset test and flow, and the planted faults
that need them are not built yet; signoff/pending lists them. doc/crossed_corners.rst records one
run of each block's shortest bench at corners that cross the locked ones.
