"""Two-point trim of the bias source, measured through the test pad."""

import argparse
import concurrent.futures
import csv
import math
import os
import sys

import numpy as np

from flonda_meas import measure
from flonda_meas.model_bench import BIAS, BenchError, model_lines, read_op, read_parameters, simulate
from flonda_meas.post import I_DC, REST_TOLERANCE

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REFERENCE_K = 300.15                            # the PTAT source's 27 C
TEST_GAIN = 100                                 # ipad over iout in test mode
SETTINGS = {"250": 0.528e-9, "1k": BIAS["1k"], "8k": BIAS["8k"], "16k": 33.8e-9}
TRIM_POINTS = ("1k", "8k")
BIAS_TOLERANCE = 1e-3
CORNERS = ("tt", "ss_cold", "ff_hot")


# SOLVER

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise measure.MeasureError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"{name} must be positive and finite, got {value!r}")
    return value


def _pair(values, name):
    try:
        first, second = values
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} must hold exactly two entries") from None
    return first, second


def solve(measurements, targets):
    """Scale and offset of the 27 C bias value that put both measured f0 on target.

    measurements holds two (ibias27, f0) pairs taken with the untrimmed
    source, and targets the nominal f0 of each. f0 is taken as linear in the
    bias between the two settings.
    """
    points = []
    for index, (point, target) in enumerate(zip(_pair(measurements, "measurements"), _pair(targets, "targets"))):
        bias, f0 = _pair(point, f"measurement {index + 1}")
        points.append((_positive(bias, f"bias {index + 1}"), _positive(f0, f"f0 {index + 1}"),
                       _positive(target, f"target {index + 1}")))
    low, high = sorted(points)
    if low[0] == high[0]:
        raise measure.MeasureError(f"both measurements are at {low[0]:.6g} A")

    slope = (high[1] - low[1]) / (high[0] - low[0])
    if slope <= 0:
        raise measure.MeasureError("f0 does not rise with the bias between the two settings")

    # the source value that puts each setting on target
    wanted = [bias + (target - f0) / slope for bias, f0, target in (low, high)]
    if min(wanted) <= 0:
        raise measure.MeasureError("no positive source reaches the targets")
    scale = (wanted[1] - wanted[0]) / (high[0] - low[0])
    offset = wanted[0] - scale * low[0]
    if scale <= 0:
        raise measure.MeasureError(f"scale {scale:.6g} is not positive")
    return scale, offset


def target_f0(ibias27, temp_c):
    """Nominal f0 of a setting, with the PTAT source at the temperature."""
    return measure.nominal_f0(ibias27 * (temp_c + 273.15) / REFERENCE_K, temp_c)


# MEASUREMENT

def pad_deck(header, osdi, values, bias, name, option=None):
    control = [f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
               "op", f"print i(vmpad) i(vmbias) v(tempc) > {name}_op.txt",
               "ac dec 100 20 1meg", "let pad = abs(i(vmpad))", f"wrdata {name}_pad.txt pad"]
    return "\n".join([
        "* Flonda model in test mode, f0 through the pad",
        f".include {header}",
        f".param ibias27={bias:.10g} idc={I_DC:.6g} ramp=0 tramp=10u sensor_ac=0 tester_ac=1",
        ".param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0",
        ".param test_start=1 test_end=1 test_time=1",
        f".include {ROOT}/benches/harness.sp", *model_lines(values), *([option] if option else []),
        "", ".control", *control, ".endc", ".end", ""])


def read_point(folder, name, ibias27):
    """f0 at the pad, and the temperature, of one test-mode run.

    The pad must rest at TEST_GAIN times I_DC, because ngspice goes on from a
    false operating point without a word. The bias pin must carry the
    requested setting, which catches a deck that did not set it.
    """
    try:
        op = read_op(os.path.join(folder, f"{name}_op.txt"))
        freq, mag = measure.read_columns(os.path.join(folder, f"{name}_pad.txt"), 2)
    except (OSError, BenchError) as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    missing = [vector for vector in ("i(vmpad)", "i(vmbias)", "v(tempc)") if vector not in op]
    if missing:
        raise measure.MeasureError(f"{name}: no " + ", ".join(missing))

    temp = op["v(tempc)"]
    rest = op["i(vmpad)"] / (TEST_GAIN * I_DC)
    if not abs(rest - 1) <= REST_TOLERANCE:
        raise measure.MeasureError(f"{name}: pad rests at {1e6 * op['i(vmpad)']:.4g} uA")
    source = ibias27 * (temp + 273.15) / REFERENCE_K
    if not abs(abs(op["i(vmbias)"]) / source - 1) <= BIAS_TOLERANCE:
        raise measure.MeasureError(f"{name}: bias pin carries {op['i(vmbias)']:.6g} A, "
                                   f"expected {source:.6g} A")
    return measure.peak(freq, mag)[0], temp


def measure_f0(folder, header, osdi, values, biases, name):
    """f0 through ipad at each ibias27, and the run's temperature, one ngspice run a setting.

    At a few seeds and bias values the model's operating point fails Newton,
    gmin and source stepping with ngspice's default steps. Such a setting
    runs once more with 200 gmin steps.
    """
    points = []
    for index, bias in enumerate(biases):
        run = f"{name}_{index}"
        try:
            simulate(folder, run, pad_deck(header, osdi, values, bias, run))
        except BenchError:
            run = f"{name}_{index}_again"
            simulate(folder, run, pad_deck(header, osdi, values, bias, run, ".option gminsteps=200"))
        points.append(read_point(folder, run, bias))
    temps = {temp for _, temp in points}
    if len(temps) != 1:
        raise measure.MeasureError(f"{name}: the temperature changed between settings")
    return [f0 for f0, _ in points], temps.pop()


# PROCEDURE

def trim(folder, header, osdi, values):
    """Measure both trim settings, solve, apply, and measure every setting again."""
    biases = [SETTINGS[tag] for tag in TRIM_POINTS]
    before, temp = measure_f0(folder, header, osdi, values, biases, "before")
    targets = [target_f0(bias, temp) for bias in biases]
    scale, offset = solve(list(zip(biases, before)), targets)

    trimmed = [scale * bias + offset for bias in SETTINGS.values()]
    if min(trimmed) <= 0:
        raise measure.MeasureError(f"trimmed source is not positive at every setting ({scale:.6g}, {offset:.6g} A)")
    after, after_temp = measure_f0(folder, header, osdi, values, trimmed, "after")
    if after_temp != temp:
        raise measure.MeasureError("the temperature changed between the two runs")

    result = {"scale": scale, "offset": offset, "temp": temp}
    for tag, f0 in zip(TRIM_POINTS, before):
        result[f"before_{tag}"] = measure.error_pct(f0, target_f0(SETTINGS[tag], temp))
    for (tag, bias), f0 in zip(SETTINGS.items(), after):
        result[f"residual_{tag}"] = measure.error_pct(f0, target_f0(bias, temp))
    return result


# RECORD

def case_name(corner, sample):
    return corner if sample == 0 else f"{corner}_sample_{sample}"


def trim_case(runs, out, osdi, corner, sample):
    name = case_name(corner, sample)
    folder = os.path.abspath(os.path.join(out, "runs", name))
    os.makedirs(folder, exist_ok=True)
    try:
        values = read_parameters(os.path.join(runs, name, "command.log"))
        return trim(folder, os.path.abspath(os.path.join(runs, name, "header.spice")), osdi, values)
    except (BenchError, measure.MeasureError, OSError) as error:
        return str(error)


def summary(rows):
    lines = ["| Corner | Setting | Nominal seed | Worst of seeds | Sigma of seeds |", "|---|---|---|---|---|"]
    for corner in sorted({row["corner"] for row in rows}, key=CORNERS.index):
        mine = [row for row in rows if row["corner"] == corner]
        nominal = [row for row in mine if row["sample"] == 0]
        seeds = [row for row in mine if row["sample"] > 0]
        for tag in SETTINGS:
            key = f"residual_{tag}"
            first = f"{nominal[0][key]:+.3f}%" if nominal else "missing"
            if len(seeds) < 2:
                lines.append(f"| {corner} | {tag} | {first} | missing | missing |")
                continue
            values = np.array([row[key] for row in seeds])
            worst = values[np.argmax(np.abs(values))]
            lines.append(f"| {corner} | {tag} | {first} | {worst:+.3f}% | {np.std(values, ddof=1):.3f}% |")
    return "\n".join(lines)


def record(runs, out, osdi, corners, samples, jobs):
    cases = [(corner, sample) for corner in corners for sample in range(samples + 1)]
    missing = []
    for corner, sample in cases:
        for file in ("command.log", "header.spice"):
            path = os.path.join(runs, case_name(corner, sample), file)
            if not os.path.isfile(path):
                missing.append(path)
    if missing:
        raise measure.MeasureError(f"{len(missing)} model bench files missing, first {missing[0]}")
    if not os.path.isfile(osdi):
        raise measure.MeasureError(f"{osdi}: no compiled model")

    osdi = os.path.abspath(osdi)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(trim_case, runs, out, osdi, corner, sample) for corner, sample in cases]
        results = [future.result() for future in futures]

    rows, failed = [], []
    for (corner, sample), result in zip(cases, results):
        if isinstance(result, str):
            failed.append(f"{case_name(corner, sample)}: {result}")
        else:
            rows.append({"corner": corner, "sample": sample, **result})

    columns = ["corner", "sample", "scale", "offset_na", "before_1k_pct", "before_8k_pct"]
    columns += [f"residual_{tag}_pct" for tag in SETTINGS]
    with open(os.path.join(out, "residual.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row["corner"], row["sample"], f"{row['scale']:.6f}", f"{1e9 * row['offset']:.5f}",
                             *(f"{row[f'before_{tag}']:.4f}" for tag in TRIM_POINTS),
                             *(f"{row[f'residual_{tag}']:.4f}" for tag in SETTINGS)])

    text = summary(rows)
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        handle.write(text + "\n")
    print("Residual f0 error after trim at the 1k and 8k settings, 250 and 16k extrapolated")
    print(text)
    for line in failed:
        print(f"trim failed: {line}", file=sys.stderr)
    print(f"{len(rows)} of {len(cases)} cases trimmed")
    return not failed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m flonda_meas.trim")
    parser.add_argument("runs", help="model bench run folders, one per corner and sample")
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    if not os.path.isdir(args.runs):
        raise measure.MeasureError(f"{args.runs}: no such folder")
    os.makedirs(args.out, exist_ok=True)
    return record(args.runs, args.out, args.osdi, args.corners, args.samples, args.jobs)


if __name__ == "__main__":
    try:
        sys.exit(0 if main(sys.argv[1:]) else 1)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
