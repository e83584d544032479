"""Datasheet plots of the model's records in build/records."""

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from flonda_meas import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = {"1k": "-", "8k": "--"}
SIZE, DPI = (6.4, 4.0), 100


def read_record(path, numbers):
    """Rows of a record, with the named columns as floats.

    A failed point keeps only its first named column (where it sits on the x
    axis), so the plot can mark it instead of leaving a silent gap.
    """
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ("corner", "status", *numbers) if name not in (reader.fieldnames or [])]
        if missing:
            raise measure.MeasureError(f"{path}: no column " + ", ".join(missing))
        for number, row in enumerate(reader, 2):
            status = row["status"] or ""
            if status != "ok" and not status.startswith("failed"):
                raise measure.MeasureError(f"{path}:{number}: status '{status}' is neither ok nor failed")
            needed = numbers if status == "ok" else numbers[:1]
            try:
                rows.append({**row, **{name: float(row[name]) for name in needed}})
            except (TypeError, ValueError):
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
    if not rows:
        raise measure.MeasureError(f"{path}: no rows")
    return rows


def series(rows, x, y, **match):
    """Points of one curve, with NaN at a failed point so that the line breaks there."""
    chosen = sorted((row[x], row[y] if row["status"] == "ok" else math.nan)
                    for row in rows if all(row.get(key) == value for key, value in match.items()))
    if sum(1 for _, value in chosen if not math.isnan(value)) < 2:
        raise measure.MeasureError(f"fewer than two points for {match}")
    return [point[0] for point in chosen], [point[1] for point in chosen]


def mark_failures(axis, xs, ys, colour):
    failed = [x for x, y in zip(xs, ys) if math.isnan(y)]
    if failed:
        transform = axis.get_xaxis_transform()
        axis.plot(failed, [0.03] * len(failed), "x", color=colour, transform=transform)
    return len(failed)


def finish(figure, axis, path):
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def note_failures(axis, count):
    if count:
        axis.plot([], [], "x", color="grey", label=f"failed point ({count})")


def f0_plot(rows, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    failed = 0
    for corner in CORNERS:
        freq, error = series(rows, "f0_nominal_hz", "f0_err_pct", corner=corner)
        axis.semilogx(freq, error, marker=".", color=COLOURS[corner], label=corner)
        failed += mark_failures(axis, freq, error, COLOURS[corner])
    axis.axhline(0, color="black", linewidth=0.5)
    note_failures(axis, failed)
    axis.set_xlabel("nominal f0 (Hz)")
    axis.set_ylabel("f0 error (%)")
    axis.set_title("Flonda f0 error against nominal f0, model, fitted at each corner", fontsize=10)
    finish(figure, axis, path)


def thd_plot(rows, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    failed = 0
    for corner in CORNERS:
        for setting, style in STYLES.items():
            ratio, thd = series(rows, "amplitude_ratio", "thd_pct", corner=corner, setting=setting)
            axis.semilogx(ratio, thd, style, marker=".", color=COLOURS[corner], label=f"{corner}, {setting} setting")
            failed += mark_failures(axis, ratio, thd, COLOURS[corner])
    note_failures(axis, failed)
    ticks = [1 / 16, 1 / 8, 1 / 4, 1 / 2]
    axis.set_xticks(ticks, [f"1/{round(1 / tick)}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlabel("tone amplitude / I_DC")
    axis.set_ylabel("THD (%)")
    axis.set_title("Flonda THD at the peak, model, fitted at each corner", fontsize=10)
    finish(figure, axis, path)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m flonda_meas.record_plots RECORDS_FOLDER IMAGE_FOLDER", file=sys.stderr)
        return 2
    records, images = argv[1:]
    try:
        f0_rows = read_record(os.path.join(records, "f0_vs_bias.csv"), ("f0_nominal_hz", "f0_err_pct"))
        thd_rows = read_record(os.path.join(records, "thd_vs_amplitude.csv"), ("amplitude_ratio", "thd_pct"))
        os.makedirs(images, exist_ok=True)
        f0_plot(f0_rows, os.path.join(images, "f0_vs_bias.png"))
        thd_plot(thd_rows, os.path.join(images, "thd_vs_amplitude.png"))
    except (OSError, measure.MeasureError) as error:
        print(f"record plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
