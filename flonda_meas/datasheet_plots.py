"""The datasheet's response, mismatch, supply-rejection and noise plots, from the files of one signoff run."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from flonda_meas import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SPREAD_ROWS = (("skirt_1k", "skirt, 1 kHz (dB)", 20, None), ("skirt_8k", "skirt, 8 kHz (dB)", 20, None),
               ("far_skirt_1k_mismatch", "f0/100, 1 kHz (dB)", 34, None),
               ("far_skirt_8k_mismatch", "f0/100, 8 kHz (dB)", 34, None),
               ("quiescent_1k", "quiescent, 1 kHz (%)", -10, 10), ("quiescent_8k", "quiescent, 8 kHz (%)", -10, 10))


# INPUT

def read_rows(path):
    """Row values of a signoff values.csv as {row: {corner: [values]}}."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise measure.MeasureError(f"{path}: not a values.csv with row, where and value")
        for number, record in enumerate(reader, 2):
            corner = record["where"].split(" sample ")[0]
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise measure.MeasureError(f"{path}:{number}: value is not a number") from None
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def spread(rows, name):
    if name not in rows or any(len(rows[name].get(corner, [])) < 2 for corner in CORNERS):
        raise measure.MeasureError(f"{name}: no mismatch samples at every corner")
    return [rows[name][corner] for corner in CORNERS]


# PLOTS

def response_plot(model_runs, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        for setting in ("1k", "8k"):
            folder = os.path.join(model_runs, corner)
            freq, mag = measure.read_columns(os.path.join(folder, f"response_{setting}.txt"), 2)
            label = corner if setting == "1k" else None
            axis.loglog(freq, mag, color=COLOURS[corner], linewidth=1.2, label=label)
            freq, mag = measure.read_columns(os.path.join(folder, f"model_response_{setting}.txt"), 2)
            axis.loglog(freq, mag, color=COLOURS[corner], linewidth=0.8, linestyle="--")
    axis.set_xlim(1, 2e5)
    axis.set_ylim(3e-3, 1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("iout / iin")
    axis.set_title("Pin response at 1 kHz and 8 kHz, extracted sections (solid), model (dashed)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)


def complex_record(path):
    freq, real, imag = measure.read_columns(path, 3)
    return freq, abs(real + 1j * imag)


def finish_settings_plot(figure, axis, ylabel, title, out):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def psrr_plot(runs, out):
    """Pin current per volt of ripple, both supplies (solid) and vdd alone (dashed), at the three corners."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        for setting, width in (("1k", 0.8), ("8k", 1.4)):
            folder = os.path.join(runs, corner)
            freq, mag = complex_record(os.path.join(folder, f"supplies-{setting}.txt"))
            label = f"{corner}, {setting}"
            axis.loglog(freq, 1e9 * mag, color=COLOURS[corner], linewidth=width, label=label)
            freq, mag = complex_record(os.path.join(folder, f"vdd-{setting}.txt"))
            axis.loglog(freq, 1e9 * mag, color=COLOURS[corner], linewidth=width, linestyle="--")
    axis.axhline(5, color="black", linewidth=0.6)
    finish_settings_plot(figure, axis, "pin current per volt (nA/V)",
                         "Supply rejection at the 1 kHz (thin) and 8 kHz (thick) settings, every leaf extracted", out)


def noise_plot(runs, out):
    """Input-referred noise density at the sensor, an estimate from .noise."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        for setting, width in (("1k", 0.8), ("8k", 1.4)):
            freq, _, referred = measure.read_columns(os.path.join(runs, corner, f"noise-{setting}.txt"), 3)
            axis.loglog(freq, 1e12 * referred, color=COLOURS[corner], linewidth=width, label=f"{corner}, {setting}")
    finish_settings_plot(figure, axis, "input-referred noise (pA/rtHz)",
                         "Input-referred noise at the 1 kHz (thin) and 8 kHz (thick) settings, estimate from .noise", out)


def spread_plot(values_csv, out):
    rows = read_rows(values_csv)
    figure, axes = plt.subplots(1, len(SPREAD_ROWS), figsize=(8.8, 3.2), dpi=100)
    for axis, (name, label, low, high) in zip(axes, SPREAD_ROWS):
        samples = spread(rows, name)
        axis.boxplot(samples, whis=(0, 100), widths=0.5)
        for index, corner in enumerate(CORNERS, 1):
            axis.plot([index] * len(samples[index - 1]), samples[index - 1], ".", color=COLOURS[corner],
                      markersize=3)
        for limit in (low, high):
            if limit is not None:
                axis.axhline(limit, color="black", linewidth=0.8, linestyle=":")
        axis.set_xticks(range(1, len(CORNERS) + 1))
        axis.set_xticklabels(CORNERS, fontsize=7, rotation=30)
        axis.set_title(label, fontsize=8)
        axis.tick_params(axis="y", labelsize=7)
    figure.suptitle("30 mismatch seeds a corner, extracted sections", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(run="build/signoff/flonda", out="doc/img", noise_run="build/noise"):
    os.makedirs(out, exist_ok=True)
    response_plot(os.path.join(run, "spec", "model"), os.path.join(out, "response_corners.png"))
    spread_plot(os.path.join(run, "spec", "values.csv"), os.path.join(out, "mismatch_spread.png"))
    psrr_plot(os.path.join(run, "spec", "psrr"), os.path.join(out, "supply_rejection.png"))
    noise_plot(os.path.join(noise_run, "spec", "noise"), os.path.join(out, "input_noise.png"))
    print(f"wrote {out}/response_corners.png, mismatch_spread.png and supply_rejection.png from {run}, input_noise.png from {noise_run}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (measure.MeasureError, OSError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)
