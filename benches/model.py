"""Fills the PA model's tables from pa_core on transistors at this corner, then runs the model.

A coarse sweep per mode fills the AM-AM and AM-PM tables, a fine sweep around each coarse P1dB
gives the transistors' own P1dB, and Icarus runs pa_model for a single-tone sweep and two tones."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_measure as measure

CARRIER_HZ = 900e6
CYCLES = 12
RAMP_S = 1e-9
MAX_STEP = "40p"

# idle window and first step
# The idle currents are read over 30 to 50 ns with no drive, because they can still move by 0.6 %
# between 20 and 30 ns (OFF, model deck without drive, ss_cold). The fine runs read none and start
# at 10 ns.
IDLE_WINDOW_S = (30e-9, 50e-9)
FIRST_STEP_S = {"coarse": 50e-9, "leak": 50e-9, "fine": 10e-9}

# step length in carrier cycles, settling before the read window, and solver options of each run
# Every step lasts whole carrier cycles, so that each ramp starts at the same carrier phase. Steps
# of 38.5 ns put HP P1dB 0.07 dB below steps of 35 cycles (model, tt). The fine HP steps, 0.25 dB
# apart, settle for 20 ns and run at trtol 40. That cut their time points by a quarter and moved
# HP P1dB by 0.015 dB or less (model, tt, ss_hot and ff_cold). OFF runs without device bypass,
# which put its leakage gain 3.5 dB off (model, tt).
BYPASS = "klu bypass=1 reltol=5e-4 trtol=14"
RUNS = {
    ("hp", "coarse"): (35, 25e-9, BYPASS),
    ("lp", "coarse"): (26, 15e-9, BYPASS),
    ("off", "leak"): (36, 25e-9, "klu"),
    ("hp", "fine"): (30, 20e-9, "klu bypass=1 reltol=5e-4 trtol=40"),
    ("lp", "fine"): (26, 15e-9, BYPASS),
}

ANCHORS_DBM = (-45.0, -40.0)
COARSE_DBM = {"hp": np.arange(-25.0, -0.9, 2.0), "lp": np.arange(-25.0, 3.1, 2.0)}
OFF_DBM = (-20.0, -8.0)
FINE_SPAN_DB = 2.0
FINE_STEP_DB = 0.25
MODEL_STEP_DB = 0.05
TONE_OFFSETS_HZ = (-2e6, 2e6)
ENVELOPE_PERIOD_S = 500e-9
ENVELOPE_SAMPLES = 256
TWO_TONE_SPAN_DB = (-4.0, 2.0)
TWO_TONE_STEP_DB = 0.25
MODES = {"hp": (1, 0), "lp": (0, 1), "off": (0, 0)}
LOG_ERRORS = re.compile(r"^(Error|ERROR)|error:|Timestep too small|aborted|FATAL|VVP ERROR", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def step_plan(mode, kind, levels):
    """Level, start, length and settling of each step of a run."""
    cycles, settle, _ = RUNS[mode, kind]
    length = cycles / CARRIER_HZ
    first = FIRST_STEP_S[kind]
    return [(float(level), first + index * length, length, settle) for index, level in enumerate(levels)]


def envelope_source(plan):
    points = ["0 0", f"{plan[0][1]:.9g} 0"]
    for level, start, length, _ in plan:
        amplitude = f"{{open_amplitude({level:.4f})}}"
        points.append(f"{start + RAMP_S:.9g} {amplitude} {start + length:.9g} {amplitude}")
    return "venv envelope 0 pwl(\n+ " + "\n+ ".join(points) + " )"


def measure_lines(mode, kind, plan):
    """The tran, then the idle currents and the 900 MHz I and Q, supply power and currents of every step.

    Each step settles and is read over the next 12 cycles. A run whose first step comes after the
    idle window also reads the idle currents."""
    name = f"{mode}_{kind}.txt"
    _, last_start, last_length, _ = plan[-1]
    lines = [
        f"tran {MAX_STEP} {last_start + last_length:.9g} 0 {MAX_STEP}",
        "let carrier_i = v(RFOUT)*cos(5.654866776e9*time)",
        "let carrier_q = v(RFOUT)*sin(5.654866776e9*time)",
        "let supply = -(i(vvdd)*v(VDD) + i(vvddm)*v(VDDM) + i(vvddl)*v(VDDL))",
        "let vdd_current = -i(vvdd)",
        "let vddm_current = -i(vvddm)",
        "let vddl_current = -i(vvddl)",
    ]
    if plan[0][1] >= IDLE_WINDOW_S[1]:
        idle = f"from={IDLE_WINDOW_S[0]:.6g} to={IDLE_WINDOW_S[1]:.6g}"
        lines += [
            f"meas tran idle_vdd avg vdd_current {idle}",
            f"meas tran idle_vddm avg vddm_current {idle}",
            f"meas tran idle_vddl avg vddl_current {idle}",
            f'echo "# vdd_a vddm_a vddl_a" > {mode}_{kind}_idle.txt',
            f'echo "$&idle_vdd $&idle_vddm $&idle_vddl" >> {mode}_{kind}_idle.txt',
        ]
    lines.append(f'echo "# {" ".join(measure.TRANSISTOR_COLUMNS)}" > {name}')
    for level, start, _, settle in plan:
        window = f"from={start + settle:.9g} to={start + settle + CYCLES / CARRIER_HZ:.9g}"
        lines += [
            f"meas tran out_i avg carrier_i {window}",
            f"meas tran out_q avg carrier_q {window}",
            f"meas tran pdc avg supply {window}",
            f"meas tran vdd_a avg vdd_current {window}",
            f"meas tran vddm_a avg vddm_current {window}",
            f"meas tran vddl_a avg vddl_current {window}",
            f'echo "{level:.4f} $&out_i $&out_q $&pdc $&vdd_a $&vddm_a $&vddl_a" >> {name}',
        ]
    return lines


def deck(mode, kind, levels, root):
    """An ngspice deck of pa_core with its bypass branch in one mode, driven through 50 ohm.

    Every run has a deck of its own, because ngspice takes the corners of every source in a deck
    as breakpoints of every run."""
    env = os.environ
    hp_mode, lp_mode = MODES[mode]
    plan = step_plan(mode, kind, levels)
    return "\n".join([
        f"model {mode} {kind}: caystack core at 900 MHz, stepped input power",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {root}/benches/core_harness.spice",
        f".include {root}/circuits/pa_bypass.spice",
        f".param hp_mode={hp_mode} lp_mode={lp_mode} vthn=0.5",
        ".func open_amplitude(dbm) {2*sqrt(0.1*10**(dbm/10))}",
        f".option {RUNS[mode, kind][2]}",
        envelope_source(plan),
        "brf rf_source 0 v = v(envelope)*sin(6.283185307*900e6*time)",
        "rrf rf_source RFIN 50",
        "rload RFOUT 0 50",
        ".control",
        "set num_threads=1",
        "save v(RFOUT) v(VDD) v(VDDM) v(VDDL) i(vvdd) i(vvddm) i(vvddl)",
        *measure_lines(mode, kind, plan),
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, root, runs):
    for mode, kind, levels in runs:
        name = f"{mode}_{kind}"
        (folder / f"{name}.sp").write_text(deck(mode, kind, levels, root))
        run(["ngspice", "-b", f"{name}.sp"], folder / f"{name}.log", folder)


def run(command, log, cwd):
    """Runs one tool; a non-zero exit or an error line in its output fails the bench."""
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text(errors="replace")
    found = LOG_ERRORS.search(text)
    if status != 0 or found:
        line = text[found.start():].splitlines()[0] if found else f"exit status {status}"
        raise BenchError(f"{' '.join(map(str, command[:2]))}: {log.name}: {line}")


def read(folder, name, reader, *arguments):
    path = folder / name
    try:
        return reader(path.read_text(), *arguments)
    except OSError as error:
        raise BenchError(f"{name}: {error.strerror or error}") from None
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def idle_current(folder, mode, kind):
    text = (folder / f"{mode}_{kind}_idle.txt").read_text().splitlines()
    if len(text) != 2:
        raise BenchError(f"{mode}_{kind}_idle.txt holds {len(text)} lines, not 2")
    return sum(float(word) for word in text[1].split())


def checked(sweep, levels, name):
    if len(sweep["pin_dbm"]) != len(levels) or not np.allclose(sweep["pin_dbm"], levels, atol=1e-3):
        raise BenchError(f"{name} holds {len(sweep['pin_dbm'])} steps, not the {len(levels)} that the deck ran")
    return sweep


def model_run(folder, mode, output, **arguments):
    plusargs = [f"+{name}={value}" for name, value in arguments.items()]
    run(["vvp", "-n", "model.vvp", f"+mode={mode}", f"+out={output}", *plusargs], folder / f"{output}.log", folder)


def two_tone_start(sweep, target):
    """Per-tone drive at which the model's single tone first reaches the target output."""
    above = np.nonzero(sweep["pout_dbm"] >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.ModelError(f"the model's single tone does not cross {target:g} dBm inside its sweep")
    return float(sweep["pin_dbm"][above[0]])


def characterise(folder, root, unmeasured):
    """Runs every simulation and returns the figures.

    A figure that the data can't give (no compression inside a sweep, a target outside the model's
    reach) is left out and its reason added to unmeasured, so that sign-off finds the row without
    a value. Any failed simulation or unreadable file raises BenchError instead."""
    figures = {}
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # coarse sweeps and OFF leakage
    coarse = {mode: np.concatenate((ANCHORS_DBM, COARSE_DBM[mode])) for mode in ("hp", "lp")}
    runs = [("hp", "coarse", coarse["hp"]), ("lp", "coarse", coarse["lp"]), ("off", "leak", np.array(OFF_DBM))]
    simulate(folder, root, runs)

    sweeps = {}
    for mode, kind, levels in runs:
        sweeps[mode] = checked(read(folder, f"{mode}_{kind}.txt", measure.transistor_sweep), levels, f"{mode}_{kind}.txt")
        figures[f"{mode}_idle_ma"] = 1e3 * idle_current(folder, mode, kind)
        title = f"pa_model table, {mode}, corner {corner}, written by benches/model.py"
        (folder / f"{mode}_table.txt").write_text(measure.table_text(sweeps[mode], title))
    figures["off_idle_ua"] = 1e3 * figures.pop("off_idle_ma")
    figures["off_gain_db"] = float(sweeps["off"]["pout_dbm"][-1] - sweeps["off"]["pin_dbm"][-1])

    # fine sweeps around each coarse P1dB
    fine_runs = []
    for mode in ("hp", "lp"):
        try:
            found = measure.p1db(sweeps[mode]["pin_dbm"], sweeps[mode]["pout_dbm"])
        except ValueError as error:
            unmeasured.append(f"{mode}_p1db_error_db: coarse sweep: {error}")
            continue
        steps = np.arange(-FINE_SPAN_DB, FINE_SPAN_DB + FINE_STEP_DB / 2, FINE_STEP_DB)
        fine_runs.append((mode, "fine", np.round(found["pin_p1db_dbm"] + steps, 4)))
    simulate(folder, root, fine_runs)
    transistor = {}
    for mode, kind, levels in fine_runs:
        fine = checked(read(folder, f"{mode}_fine.txt", measure.transistor_sweep), levels, f"{mode}_fine.txt")
        small_gain = sweeps[mode]["pout_dbm"][0] - sweeps[mode]["pin_dbm"][0]
        try:
            transistor[mode] = measure.fine_p1db(fine, small_gain)
        except ValueError as error:
            unmeasured.append(f"{mode}_p1db_error_db: fine sweep: {error}")
            continue
        phase = np.interp(transistor[mode]["pin_p1db_dbm"], fine["pin_dbm"], fine["phase_deg"])
        figures[f"{mode}_ampm_p1db_deg"] = measure.phase_change(phase, sweeps[mode]["phase_deg"][0])

    # the model: a single-tone sweep over the table, then two tones around the target output
    run(["iverilog", "-g2012", "-o", "model.vvp", str(root / "model/pa_model.sv"), str(root / "benches/model_tb.sv")],
        folder / "iverilog.log", folder)
    for mode in ("hp", "lp"):
        figures[f"{mode}_gain_db"] = float(sweeps[mode]["pout_dbm"][0] - sweeps[mode]["pin_dbm"][0])
        model_run(folder, mode, f"{mode}_model_sweep.txt", run="sweep", from_dbm=ANCHORS_DBM[0],
                  to_dbm=sweeps[mode]["pin_dbm"][-1], step_dbm=MODEL_STEP_DB)
        sweep = read(folder, f"{mode}_model_sweep.txt", measure.model_sweep)
        try:
            model = measure.p1db(sweep["pin_dbm"], sweep["pout_dbm"])
            figures[f"{mode}_p1db_model_dbm"] = model["p1db_dbm"]
            if mode in transistor:
                figures[f"{mode}_p1db_transistor_dbm"] = transistor[mode]["p1db_dbm"]
                figures[f"{mode}_p1db_error_db"] = measure.p1db_error(model["p1db_dbm"], transistor[mode]["p1db_dbm"])
        except ValueError as error:
            unmeasured.append(f"{mode}_p1db_error_db: model sweep: {error}")

        target = measure.TARGETS_DBM[mode]
        try:
            start = two_tone_start(sweep, target) + TWO_TONE_SPAN_DB[0]
        except ValueError as error:
            unmeasured.append(f"{mode}_imd3_dbc: {error}")
            continue
        model_run(folder, mode, f"{mode}_model_two_tone.txt", run="two_tone", from_dbm=f"{start:.3f}",
                  to_dbm=f"{start + TWO_TONE_SPAN_DB[1] - TWO_TONE_SPAN_DB[0]:.3f}", step_dbm=TWO_TONE_STEP_DB,
                  tone_a_hz=TONE_OFFSETS_HZ[0], tone_b_hz=TONE_OFFSETS_HZ[1], period_s=ENVELOPE_PERIOD_S,
                  samples=ENVELOPE_SAMPLES)
        levels = read(folder, f"{mode}_model_two_tone.txt", measure.two_tone_levels)
        try:
            imd3 = measure.imd3_at(levels, target)
        except ValueError as error:
            unmeasured.append(f"{mode}_imd3_dbc: {error}")
            continue
        figures[f"{mode}_imd3_dbc"] = imd3["imd3_dbc"]
        figures[f"{mode}_imd3_pin_dbm"] = imd3["pin_dbm"]
    return figures


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"model.py: {name} is not set", file=sys.stderr)
            return 1
    unmeasured = []
    try:
        figures = characterise(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path.cwd().resolve(), unmeasured)
    except BenchError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for reason in unmeasured:
        print(f"model.py: not measured: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
