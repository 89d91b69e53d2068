"""Draws the datasheet's curves from the model bench's transistor sweeps of one sign-off run.

Usage: datasheet_plots.py RUN_SPEC_FOLDER OUTPUT_FOLDER "RUN NAME"

RUN_SPEC_FOLDER is a sign-off run's spec folder, which holds model/CORNER/ for every corner."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_measure as measure  # noqa: E402

MODES = {"hp": "HP", "lp": "LP"}
SUPPLIES = {"vdd_a": "VDD", "vddm_a": "VDDM", "vddl_a": "VDDL"}


def curves(folder, mode):
    """Coarse and fine transistor steps of one mode at one corner, merged and sorted by drive."""
    texts = [(folder / f"{mode}_coarse.txt").read_text(), (folder / f"{mode}_fine.txt").read_text()]
    raw = [measure.read_columns(text, measure.TRANSISTOR_COLUMNS) for text in texts]
    swept = [measure.transistor_sweep(text) for text in texts]
    pin = np.concatenate([sweep["pin_dbm"] for sweep in swept])
    order = np.argsort(pin, kind="stable")
    keep = order[np.concatenate(([True], np.diff(pin[order]) > 1e-6))]
    merged = {name: np.concatenate([sweep[name] for sweep in swept])[keep] for name in ("pin_dbm", "pout_dbm", "pdc_w", "phase_deg")}
    for column in SUPPLIES:
        merged[column] = np.concatenate([columns[column] for columns in raw])[keep]
    merged["gain_db"] = merged["pout_dbm"] - merged["pin_dbm"]
    merged["pae_pct"] = 100 * (10 ** (merged["pout_dbm"] / 10) - 10 ** (merged["pin_dbm"] / 10)) * 1e-3 / merged["pdc_w"]

    merged["ampm_deg"] = measure.phase_change(merged["phase_deg"], swept[0]["phase_deg"][0])
    small_gain = swept[0]["pout_dbm"][0] - swept[0]["pin_dbm"][0]
    merged["p1db_dbm"] = measure.fine_p1db(swept[1], small_gain)["p1db_dbm"]
    return merged


def worst_corner(runs):
    return min(runs, key=lambda corner: runs[corner]["p1db_dbm"])


def draw_mode(mode, runs, output, run_name):
    worst = worst_corner(runs)
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2), dpi=80)
    for corner, style in (("tt", "-"), (worst, "--")):
        data = runs[corner]
        axes[0].plot(data["pout_dbm"], data["gain_db"], style, color="C0", label=corner)
        axes[1].plot(data["pout_dbm"], data["pae_pct"], style, color="C1", label=corner)
        for index, (column, supply) in enumerate(SUPPLIES.items()):
            axes[2].plot(data["pout_dbm"], 1e3 * data[column], style, color=f"C{index + 2}", label=f"{supply}, {corner}")
    axes[0].set_ylabel("Gain (dB)")
    axes[1].set_ylabel("PAE, all supplies (%)")
    axes[2].set_ylabel("Supply current (mA)")
    for axis in axes:
        axis.set_xlabel("Output power (dBm)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"{MODES[mode]} mode at 900 MHz, tt and {worst} (model bench transistor sweeps, {run_name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Comment": f"drawn by tools/datasheet_plots.py from {run_name}"})
    plt.close(figure)


def draw_ampm(all_runs, output, run_name):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=80)
    for index, (mode, runs) in enumerate(all_runs.items()):
        worst = worst_corner(runs)
        for corner, style in (("tt", "-"), (worst, "--")):
            data = runs[corner]
            axis.plot(data["pout_dbm"], data["ampm_deg"], style, color=f"C{index}", label=f"{MODES[mode]}, {corner}")
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("AM-PM against small signal (deg)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"AM-PM, tt and the corner of lowest P1dB ({run_name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Comment": f"drawn by tools/datasheet_plots.py from {run_name}"})
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, output, run_name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    folders = sorted(path for path in (spec / "model").iterdir() if path.is_dir())
    if not any(folder.name == "tt" for folder in folders):
        print(f"datasheet_plots.py: {spec}/model holds no tt run", file=sys.stderr)
        return 1
    try:
        all_runs = {mode: {folder.name: curves(folder, mode) for folder in folders} for mode in MODES}
    except (OSError, ValueError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    for mode, runs in all_runs.items():
        draw_mode(mode, runs, output / f"datasheet_{mode}.png", run_name)
    draw_ampm(all_runs, output / "datasheet_ampm.png", run_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
