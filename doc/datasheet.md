# caystack datasheet

caystack is a 900 MHz power amplifier macro for a sub-GHz transceiver on SKY130. It has two
paths that share one 50 ohm input and one 50 ohm output. The high-power path (HP) is a 2-stack
driver on VDDM followed by a 3-stack main stage on VDD, and delivers 14 dBm or more at 1 dB
compression at every corner. The low-power path (LP) bypasses the HP stages entirely. A small
2-stack stage on VDDM drives a high-impedance L-C-L-C network and a stacked series switch onto the
output, at a fraction of the HP quiescent current. A production self-test (detector, latched
comparator and sequencer) checks OFF, LP and HP with a go/no-go result.

```
          +-- SPDT HP throw --> series L --> driver (2-stack) --> choke --> main (3-stack) --> L-match --+
RFIN -----+                                                                                              +--> RFOUT
          +-- SPDT LP throw --> step-up L --> bypass (2-stack) --> L-C-L-C --> S1 (3-stack series) ------+     |
                                                                                |                              |
                                                                       S2 (2-stack shunt)    detector <--------+
MODE, TEST, CLK, RST_N --> pa_ctrl --> arms and bias enables      comparator (VTHP, VTHN) --> PASS, DONE
```

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| RFIN, RFOUT | analog | 50 ohm input and output |
| VDD | supply | 3.3 V (3.0 to 3.6 V), main stage and its stack-gate divider |
| VDDM | supply | 1.8 V (1.60 to 1.95 V), driver and bypass stage drains |
| VDDL | supply | 1.8 V (1.60 to 1.95 V), bias, detector, comparator, logic and every switch gate |
| VSS | supply | ground |
| MODE[1:0] | in | 00 off, 01 LP, 10 HP, 11 off |
| TEST | in | a rising edge starts the self-test. pa_ctrl samples TEST on rising CLK edges, so a test starts only when one edge sees TEST low and a later one sees it high: hold TEST low, then high, for one CLK period each (50 ns at 20 MHz) plus the setup and hold of its first synchroniser flop (RTL). A shorter pulse can fall between two edges and then starts no test, and DONE does not rise. The logic bench starts its short-pulse test with three clocks high (150 ns) |
| CLK | in | 20 MHz clock |
| RST_N | in | asynchronous reset, active low |
| VTHP, VTHN | analog in | detector threshold, set by the tester. The self-test result holds with VTHN at 0.8294 V, the replica follower's output at tt, and VTHP 15.9 mV above it, the tt detector step for -6 dBm at RFOUT, both the same at every corner, and with a 900 MHz tone of -8 dBm available at RFIN over each decision (selftest) |
| PASS[2:0], DONE | out | self-test result (PASS[0] off, PASS[1] LP, PASS[2] HP), valid while DONE is high |

## Modes

| MODE | State | Signal path | Supply current at tt (VDD, VDDM, VDDL) | Worst over corners |
|---|---|---|---|---|
| 10 | HP | SPDT to the driver and main stage, S2 shunting the LP network | 8.27 mA (4.69, 3.00, 0.57 mA) | 10.23 mA (ff_cold) |
| 01 | LP | SPDT to the bypass stage, S1 on to RFOUT | 2.76 mA (0.09, 2.50, 0.17 mA) | 4.47 mA (ff_hot) |
| 00, 11 | OFF | every arm and bias leg off | 321 uA (88, 40, 194 uA) | 413 uA (ff_cold) |

A change of MODE passes through a break of eight clocks (400 ns) with every arm low, so the
series and shunt switches of the two paths are never on together. Code 11 is treated as OFF.

## Conditions

Every figure below holds over the five corners of the specification, which move the process,
the supplies, the temperature and the passives together.

| Corner | Process | VDD | VDDM, VDDL | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.80 V | 27 C | typical |
| ss_hot | slow | 3.0 V | 1.60 V | 85 C | high |
| ss_cold | slow | 3.0 V | 1.60 V | -40 C | high |
| ff_cold | fast | 3.6 V | 1.95 V | -40 C | low |
| ff_hot | fast | 3.6 V | 1.95 V | 85 C | low |

## High-power mode

| Parameter | Condition | Typical (tt) | Worst (corner) | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Small-signal gain | 900 MHz | 24.2 dB | 22.4 dB (ff_hot) | | schematic | hp_sweep |
| Output P1dB | | 17.2 dBm | 15.4 dBm (ss_hot) | 14 dBm or more | schematic | hp_sweep |
| PAE, all supplies | 13 dBm output | 30.8 % | 27.6 % (ff_hot) | 25 % or more | schematic | hp_sweep |
| Gain deviation from small signal | 5 dBm, 11 dBm output | -0.00, 0.32 dB | 0.60 dB (ss_cold) at 11 dBm | | schematic | hp_sweep |
| Second, third harmonic | 13 dBm output | -9.8, -36.5 dBc | H2 -9.5 dBc (ss_cold), H3 -30.5 dBc (ss_hot) | | schematic | hp_sweep |
| IMD3, 4 MHz spacing | 5 dBm per tone output | -33.3 dBc | -30.2 dBc (ss_cold) | -28 dBc or less | model | model |
| IMD3, 4 MHz spacing | 5 dBm per tone output | -33.1 dBc | -30.0 dBc (ss_hot) | -28 dBc or less | schematic | two_tone |
| Model P1dB against transistors | absolute difference | 0.11 dB | 0.14 dB (ss_hot) | 0.5 dB or less | model | model |
| AM-PM at P1dB | against small signal | 5.8 deg | 9.6 deg (ss_hot) | | schematic | model |
| Peak device Vds | larger of P1dB and 14 dBm, 3.6 V | | 2.15 V (ff_hot) | 2.2 V or less | schematic | hp_stress |
| Rollett K, 0.1 to 3 GHz | lowest | 4.43 | 3.97 (ss_cold) | above 1 | schematic | sparams |
| Magnitude of delta, 0.1 to 3 GHz | highest | 0.63 | 0.65 (ff_cold) | below 1 | schematic | sparams |
| Input return loss | 900 MHz | -19.3 dB | -16.9 dB (ff_hot) | -10 dB or less | schematic | sparams |
| Input return loss | 850 to 950 MHz, worst | -15.0 dB | -14.2 dB (ff_hot) | | schematic | sparams |
| P1dB change with the LP branch attached | | 0.13 dB | 0.20 dB (ff_cold) | 0.3 dB or less | schematic | bypass_load |
| Quiescent current, VDD and VDDM | no RF | 4.69, 3.00 mA | VDD 5.72 mA (ff_cold) | | schematic | bias_startup |
| Largest load VSWR, every phase, every device within 2.2 V | 14 dBm into 50 ohm, 3.6 V | | 1.5 on the swept grid (ff_cold, ff_hot), about 1.7 (ff_cold) and 1.8 (ff_hot) between grid points | | schematic | load_vswr |

The HP input is matched by a series 7.4 nH inductor (lumped, Q 30) between the input switch's HP
throw and the driver, which tunes out the driver's input capacitance. The driver's 520 ohm shunt
feedback and its 150 ohm termination set the real part, and the termination also holds K above 1
below 500 MHz at the fast corners.

| Input return loss, HP | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 900 MHz | -19.3 dB | -17.5 dB | -21.7 dB | -19.2 dB | -16.9 dB |
| Worst from 850 to 950 MHz | -15.0 dB | -14.3 dB | -16.2 dB | -15.5 dB | -14.2 dB |

### HP output network

The output match is a shunt inductor and a series capacitor. The 19.3 nH choke from VDD (lumped,
Q 30) feeds the main stack and tunes out its drain capacitance, and a series cap_mim_m3_1 of
62.5 by 62.5 um (about 7.9 pF at tt) brings the 50 ohm load up to about 60 ohm at the drain. The
match lets the drain's harmonics through to RFOUT, where they end in the load. That keeps every
stack device under 2.2 V at the fast corners, but the output carries a second harmonic about
10 dB under the carrier, so a radio must follow the macro with a low-pass filter that takes the
levels below down to its own emission limits.

| Harmonic at RFOUT, 13 dBm output | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Second (1.8 GHz) | -9.8 dBc | -9.9 dBc | -9.5 dBc | -10.4 dBc | -10.4 dBc |
| Third (2.7 GHz) | -36.5 dBc | -30.5 dBc | -38.0 dBc | -33.8 dBc | -32.7 dBc |

A trap and low-pass network on the drain held the second harmonic at -31.0 dBc or less and the
third at -49.2 dBc or less at every corner, but put 2.24 V on a stack device at both fast corners,
so it is not in the macro (doc/failures.rst).

The load VSWR is swept over 1.5, 2, 2.5, 3 and 4 at eight phases, with the drive held where the
matched output is 14 dBm. The worst phase is 0 degrees (a 100 ohm load at VSWR 2), where the
worst device reaches 2.44 V (ff_cold) and 2.30 V (ff_hot), so the HP output needs a load within
about 1.7:1 at 3.6 V and the fast corners.

## Low-power mode

| Parameter | Condition | Typical (tt) | Worst (corner) | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Small-signal gain | 900 MHz | 14.7 dB | 12.7 dB (ss_hot) | 10 dB or more (stretch) | extraction | lp_sweep |
| Output P1dB | | 3.0 dBm | 0.7 dBm (ss_hot) | | extraction | lp_sweep |
| PAE, all supplies | 3 dBm output | 24.6 % | 19.6 % (ff_hot) | 10 % or more | extraction | lp_sweep |
| IMD3, 4 MHz spacing | -5 dBm per tone output | -37.0 dBc | -31.3 dBc (ss_hot) | -28 dBc or less | model | model |
| IMD3, 4 MHz spacing | -5 dBm per tone output | -36.8 dBc | -31.2 dBc (ss_hot) | -28 dBc or less | extraction | two_tone |
| Model P1dB against transistors | absolute difference | 0.01 dB | 0.03 dB (ff_cold) | 0.5 dB or less | model | model |
| AM-PM at P1dB | against small signal | -0.3 deg | 0.9 deg (ss_cold) | | extraction | model |
| Peak device Vds | LP P1dB | | 2.01 V (ff_hot) | | extraction | hp_stress |
| Rollett K, 0.1 to 3 GHz | lowest | 10.68 | 6.05 (ff_cold) | above 1 | extraction | sparams |
| Magnitude of delta, 0.1 to 3 GHz | highest | 0.950 | 0.953 (ff_hot) | below 1 | extraction | sparams |
| Input return loss | 900 MHz | -16.7 dB | -13.0 dB (ss_cold) | | extraction | sparams |
| Input return loss | 850 to 950 MHz, worst | -10.5 dB | -7.7 dB (ss_cold) | | extraction | sparams |
| Quiescent current, all supplies | no RF, with the logic | 2.77 mA | | 3 mA or less at tt | extraction | lp_idle |
| LP core gain, cell alone | 50 ohm ports | 14.8 dB | 12.5 dB (ss_hot) | 10 dB or more | extraction | lpcore_gain |

The LP input's match is narrower than the HP one. Its worst from 850 to 950 MHz runs from -7.7 dB
(ss_cold) to -12.2 dB (ff_cold) over the corners, against -13.0 to -16.7 dB at 900 MHz.

## Off state

| Parameter | Condition | Typical (tt) | Worst (corner) | Source | Bench |
|---|---|---|---|---|---|
| Supply current, all supplies | no RF | 321 uA | 413 uA (ff_cold) | schematic | model |
| Leakage, RFIN to RFOUT | -8 dBm in | -108 dB | -106 dB (ss_hot) | schematic | model |

The OFF current flows in the stack-gate dividers on VDD and VDDM, which have no power-down, and in
the channel dividers of both switch arms on VDDL, which conduct while their arms are off.

## Timing and self-test

| Parameter | Condition | Typical (tt) | Worst (corner) | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Bias settling | supplies from zero, or re-enable from OFF | 0.42 us | 0.57 us (ss_hot) | 2 us or less | schematic | bias_startup |
| MODE edge to the new mode's arms | 20 MHz CLK | 0.64 us | | | RTL | logic |
| Gain after a MODE change | smaller of the two, read 1.6 us (HP) and 1.8 us (LP) after the MODE edge, -25 dBm in | 14.6 dB | 12.6 dB (ss_hot) | 0 dB or more at tt | schematic | tone |
| Self-test, TEST to DONE | from HP with MODE 10 held 2 us or more, from OFF; a test raised sooner after OFF waits for the reference's 40 clocks and takes up to the figure from OFF | 3.84, 5.49 us | | | RTL | logic |
| Self-test result | from HP and from OFF, every corner; a 900 MHz tone of -8 dBm available at RFIN from 355 ns before the comparator latches each decision until the clock that takes it (for the test from HP, on from 25 ns before TEST rises through the OFF decision); VTHN 0.8294 V and VTHP 15.9 mV above it | 3 bits | 3 bits (every corner) | 3 | schematic | selftest |
| Threshold error | against VTHP - VTHN, RFOUT power | 0.00 dB | 1.25 dB (ff_hot) | within 1.5 dB (stretch) | schematic | threshold |
| S1 and S2 gates both on | every mode change | 0 ns | 0 ns (every corner) | 0 ns | schematic | tone |

The threshold sits at -6 dBm at RFOUT within 1.25 dB over the corners (threshold), so a tone in the
linear range fails a good part: at the -25 dBm in of the row of gain after a MODE change, LP gives
about -10 dBm at RFOUT at tt, and PASS[1] reads 0.

## Logic and area

| Parameter | Value | Source | Bench |
|---|---|---|---|
| pa_ctrl setup slack, 20 MHz, slow and fast libraries, 5 % derate | 37.42 ns | routed layout | flow |
| pa_ctrl hold slack, same corners | 0.21 ns | routed layout | flow |
| pa_ctrl routing violations | 0 | routed layout | flow |
| pa_ctrl standard-cell area | 1966 um2 | routed layout | flow |
| pa_lpcore area, drawn | 38,186 um2 | layout | layout/pa_lpcore.py |
| Logic bench failures, reset test unknown outputs | 0, 0 | RTL and model | logic, reset |

Only pa_lpcore is drawn. The other analog blocks are schematics, and the inductors are lumped
models outside the drawn cells, so no area is given for the whole macro.


## Curves

Gain, PAE and the current of each supply against output power, at tt and at the corner with the
lowest P1dB, drawn by tools/datasheet_plots.py from the model bench's transistor sweeps (2 dB
steps, and 0.25 dB steps around P1dB) of the CI run named below.

![HP mode](datasheet_hp.png)

![LP mode](datasheet_lp.png)

![AM-PM](datasheet_ampm.png)

The LP core as drawn (layout/pa_lpcore.py, drawn by layout/plot_layout.py):

![pa_lpcore layout](pa_lpcore_layout.png)

## Sources and runs

Every figure above comes from one CI run, a clean clone of commit d234b33 running `.ci/run`,
except the load VSWR, which comes from `make vswr` at commit f01aca7, before the HP input was
matched, and was not run again. The source column names the netlist that made the figure.

| Source | Meaning |
|---|---|
| schematic | pa_core or pa_chip with every analog block as its transistor schematic (junction areas given) and the drawn LP core as Magic's extraction with its gate fingers merged, which is in circuit in every such bench |
| extraction | the same netlists, for a figure of the LP path, which runs through the extracted LP core |
| model | pa_model in Icarus, with AM-AM and AM-PM tables that the model bench made from the schematic and extraction at the same corner |
| RTL | pa_ctrl in Icarus |
| routed layout | pa_ctrl after the stock OpenROAD flow on sky130hd |

Worst means the least favourable of the five corners for the limit, or the largest magnitude
where there is no limit. The model is memoryless, and its IMD3 reads within 0.26 dB of the
transistors' in LP at every corner. In HP it reads 0.03 to 0.38 dB low at tt and the slow
corners, 1.6 dB low at ff_hot and 0.5 dB high at ff_cold, where the transistors give -39.5 dBc and
less (tools/model_gap.py, same run).
