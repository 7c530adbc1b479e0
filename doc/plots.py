# Generates doc/sweep_gain_s11.png, doc/sweep_nf.png and doc/sweep_power.png
# from the curves that `make model-sweeps` leaves in build/sweeps.
# Run it through `make plots`.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "sweeps"
OUT = ROOT / "doc"

MODES = {"hg": "high gain", "lg": "low gain"}
COLOURS = {"hg": "tab:blue", "lg": "tab:orange"}
TRANSISTORS = "transistors (extracted, tt)"
FREQUENCY_TICKS = [0.5, 1, 2, 2.44, 5, 10]


def read_rows(name, columns):
    path = DATA / name
    if not path.exists():
        sys.exit(f"plots: {path} is missing, run make model-sweeps")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            sys.exit(f"plots: {path} has columns {reader.fieldnames}, not {columns}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = {name: float(row[name]) for name in columns if name != "mode"}
            except (TypeError, ValueError):
                sys.exit(f"plots: {path} line {number} is not numeric: {row}")
            if row["mode"] not in MODES:
                sys.exit(f"plots: {path} line {number} names mode {row['mode']}")
            values["mode"] = row["mode"]
            rows.append(values)
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    return rows


def by_mode(rows, mode, *columns):
    kept = [row for row in rows if row["mode"] == mode]
    if not kept:
        sys.exit(f"plots: no {mode} rows")
    return [[row[column] for row in kept] for column in columns]


def footer(figure, label):
    figure.text(0.01, 0.01, f"{label}; model fitted at tt; transistors: lna_core and "
                "lna_bias extracted, mixer_gm schematic", fontsize=7, color="0.3")


def finish(figure, label, name):
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT / name)
    plt.close(figure)


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(0.5, 10)
    axes.set_xticks(FREQUENCY_TICKS)
    axes.set_xticklabels([f"{tick:g}" for tick in FREQUENCY_TICKS])
    axes.minorticks_off()
    axes.grid(True, color="0.85")


def main():
    run = DATA / "run.txt"
    if not run.exists():
        sys.exit(f"plots: {run} is missing, run make model-sweeps")
    label = run.read_text().strip()
    if not label:
        sys.exit(f"plots: {run} is empty")

    frequency_columns = ["mode", "frequency_ghz", "gain_db", "s11_db", "nf_db"]
    power_columns = ["mode", "pin_dbm", "gain_db"]
    model_frequency = read_rows("frequency_model.csv", frequency_columns)
    transistor_frequency = read_rows("frequency_transistors.csv", frequency_columns)
    model_power = read_rows("power_model.csv", power_columns)
    transistor_power = read_rows("power_transistors.csv", power_columns)

    # gain and s11
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    for mode, name in MODES.items():
        frequency, gain, s11 = by_mode(model_frequency, mode, "frequency_ghz", "gain_db", "s11_db")
        gain_axes.plot(frequency, gain, color=COLOURS[mode], label=f"model, {name}")
        s11_axes.plot(frequency, s11, color=COLOURS[mode], label=f"model, {name}")
        frequency, gain, s11 = by_mode(transistor_frequency, mode, "frequency_ghz", "gain_db", "s11_db")
        gain_axes.plot(frequency, gain, color=COLOURS[mode], linestyle="--", label=f"{TRANSISTORS}, {name}")
        s11_axes.plot(frequency, s11, color=COLOURS[mode], linestyle="--", label=f"{TRANSISTORS}, {name}")
    gain_axes.set_ylabel("Voltage gain (dB)")
    gain_axes.set_ylim(-35, 30)
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("Frequency (GHz)")
    for axes in (gain_axes, s11_axes):
        frequency_axis(axes)
    gain_axes.legend(fontsize=7, loc="lower center", ncol=2)
    gain_axes.set_title("Gain to the mixer gate and S11, 50 ohm port", fontsize=10)
    finish(figure, label, "sweep_gain_s11.png")

    # noise figure
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for mode, name in MODES.items():
        frequency, nf = by_mode(model_frequency, mode, "frequency_ghz", "nf_db")
        axes.plot(frequency, nf, color=COLOURS[mode], label=f"model, {name}")
        frequency, nf = by_mode(transistor_frequency, mode, "frequency_ghz", "nf_db")
        axes.plot(frequency, nf, color=COLOURS[mode], linestyle="--", label=f"{TRANSISTORS}, {name}")
    frequency_axis(axes)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure behind 50 ohm", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, label, "sweep_nf.png")

    # gain against power
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for mode, name in MODES.items():
        power, gain = by_mode(model_power, mode, "pin_dbm", "gain_db")
        axes.plot(power, gain, color=COLOURS[mode], label=f"model, {name}")
        power, gain = by_mode(transistor_power, mode, "pin_dbm", "gain_db")
        axes.plot(power, gain, color=COLOURS[mode], linestyle="none", marker="o",
                  label=f"{TRANSISTORS}, {name}")
    axes.set_xlabel("Incident power at 2.44 GHz (dBm)")
    axes.set_ylabel("Voltage gain (dB)")
    axes.set_xlim(-41, 7)
    axes.grid(True, color="0.85")
    axes.set_title("Single-tone gain to the mixer gate", fontsize=10)
    axes.legend(fontsize=8, loc="center left")
    finish(figure, label, "sweep_power.png")


if __name__ == "__main__":
    main()
