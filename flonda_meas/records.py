"""Long records of the behavioural model at the corners it was fitted at."""

import argparse
import csv
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from flonda_meas import measure, post
from flonda_meas.model_bench import BIAS, BenchError, checked_rest, model_lines, read_op, read_parameters, simulate, stimulus
from flonda_meas.post import I_DC, REST_TOLERANCE

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
THD_BODY = os.path.join(ROOT, "benches", "thd_body.sp")

F0_COLUMNS = ("corner", "f0_nominal_hz", "ibias27_a", "ibias_a", "temp_c", "f0_hz", "f0_err_pct", "q", "rest_na", "status")
THD_COLUMNS = ("corner", "setting", "ibias27_a", "amplitude_a", "amplitude_ratio", "tone_hz", "thd_pct", "rest_na", "status")


# GRIDS

def f0_grid(low=100.0, high=16000.0, per_octave=4):
    """Nominal centre frequencies on steps of 1 kHz times 2^(1/per_octave), with both ends added."""
    if not 0 < low < high or per_octave < 1:
        raise ValueError("the range must be positive and rising, with at least one step an octave")
    first = math.ceil(per_octave * math.log2(low / 1000) - 1e-9)
    last = math.floor(per_octave * math.log2(high / 1000) + 1e-9)
    grid = [1000 * 2 ** (step / per_octave) for step in range(first, last + 1)]
    for end in (low, high):
        if not any(math.isclose(end, value, rel_tol=1e-9) for value in grid):
            grid.append(end)
    return sorted(grid)


def amplitudes(low=I_DC / 16, high=I_DC / 2, count=7):
    """Geometric tone amplitudes from low to high, both included."""
    if not 0 < low < high or count < 2:
        raise ValueError("the range must be positive and rising, with at least two amplitudes")
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def bias_for(f0):
    """ibias27 that puts the nominal centre frequency at f0."""
    return f0 / measure.nominal_f0(1.0, 27)


# INPUTS

def corner_inputs(run, corner):
    """Header path and model parameters of one corner of a model bench run."""
    folder = os.path.join(run, corner)
    header = os.path.join(folder, "header.spice")
    log = os.path.join(folder, "command.log")
    for path in (folder, header, log):
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
    return os.path.abspath(header), read_parameters(log)


# DECKS

def f0_deck(header, osdi, values, nominal):
    control = [f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
               "op", "print i(vmout) i(vmbias) v(tempc) > op.txt",
               f"ac dec 100 {nominal / 10:.6g} {10 * nominal:.6g}",
               "let mag = abs(i(vmout))", "wrdata response.txt mag"]
    return "\n".join([
        f"* Flonda model response, nominal f0 of {nominal:.5g} Hz", f".include {header}", stimulus(bias_for(nominal)),
        f".include {ROOT}/benches/harness.sp", *model_lines(values),
        "", ".control", *control, ".endc", ".end", ""])


def model_body(body, osdi, values):
    """The transistor distortion body with the model in place of the channel.

    The body must include flonda.spice once, place the channel once on the
    model's ports and have one control block, so that a change to it stops
    the record instead of simulating something else.
    """
    model = model_lines(values)
    lines, found = [], {"include": 0, "channel": 0, "control": 0}
    for line in body.splitlines():
        words = line.split()
        if words[:2] == [".include", "$ROOT/flonda.spice"]:
            found["include"] += 1
            continue
        if words and words[0].lower() == "xdut":
            if words[1:-1] != model[1].split()[1:-1] or words[-1] != "flonda":
                raise BenchError(f"channel line '{line}' does not match the model's ports")
            found["channel"] += 1
            lines.extend(model)
            continue
        lines.append(line.replace("$ROOT", ROOT))
        if words == [".control"]:
            found["control"] += 1
            lines.append(f"pre_osdi {osdi}")
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError("distortion body: expected one of each, found " +
                         ", ".join(f"{found[name]} {name}" for name in wrong))
    return "\n".join(lines)


def thd_deck(header, body, setting, amplitude):
    # The second tone_amp overrides the stimulus default, as ngspice takes the last .param of a name.
    return "\n".join([
        f"* Flonda model distortion at the peak, {setting} setting, tone of {1e9 * amplitude:.4g} nA",
        f".include {header}", stimulus(BIAS[setting]), f".param tone_amp={amplitude:.6g}",
        body, ".end", ""])


# MEASUREMENT

def f0_figures(folder):
    op = read_op(os.path.join(folder, "op.txt"))
    rest = checked_rest(op, "operating point")
    bias, temp = abs(op["i(vmbias)"]), op["v(tempc)"]
    freq, mag = measure.read_columns(os.path.join(folder, "response.txt"), 2)
    centre, _ = measure.peak(freq, mag)
    return {"ibias_a": bias, "temp_c": temp, "f0_hz": centre,
            "f0_err_pct": measure.error_pct(centre, measure.nominal_f0(bias, temp)),
            "q": measure.quality(freq, mag), "rest_na": 1e9 * rest}


def thd_figures(folder):
    rest, tone = post.need(post.read_scalars(os.path.join(folder, "op.txt")), "iout_rest_na", "tone")
    if abs(rest / (1e9 * I_DC) - 1) > REST_TOLERANCE:
        raise measure.MeasureError(f"pin rests at {rest:.4g} nA in the operating point")
    time_s, current = measure.read_columns(os.path.join(folder, "tone.txt"), 2)
    return {"tone_hz": tone, "thd_pct": measure.thd_pct(time_s, current, tone), "rest_na": rest}


# RUNS

def run_points(points, jobs):
    """Simulate and measure every point, going on past a failed one.

    As in the trim, a point whose model operating point fails Newton, gmin
    and source stepping with ngspice's default steps runs once more with 200
    gmin steps.
    """
    def one(point):
        folder = point["folder"]
        os.makedirs(folder)
        try:
            try:
                simulate(folder, "deck", point["deck"])
            except BenchError:
                simulate(folder, "deck_again", point["deck"].replace("\n.control\n", "\n.option gminsteps=200\n.control\n", 1))
            return {**point["row"], **point["measure"](folder), "status": "ok"}
        except (BenchError, measure.MeasureError, OSError, KeyError) as error:
            return {**point["row"], "status": f"failed in {folder}: {error}"}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


def f0_points(run, osdi, corners, folder):
    points = []
    for corner in corners:
        header, values = corner_inputs(run, corner)
        for index, nominal in enumerate(f0_grid()):
            points.append({"folder": os.path.join(folder, corner, f"{index:02d}"),
                           "deck": f0_deck(header, osdi, values, nominal), "measure": f0_figures,
                           "row": {"corner": corner, "f0_nominal_hz": nominal, "ibias27_a": bias_for(nominal)}})
    return points


def thd_points(run, osdi, corners, folder):
    with open(THD_BODY) as handle:
        body = handle.read()
    points = []
    for corner in corners:
        header, values = corner_inputs(run, corner)
        model = model_body(body, osdi, values)
        for setting in ("1k", "8k"):
            for index, amplitude in enumerate(amplitudes()):
                points.append({"folder": os.path.join(folder, corner, f"{setting}_{index}"),
                               "deck": thd_deck(header, model, setting, amplitude), "measure": thd_figures,
                               "row": {"corner": corner, "setting": setting, "ibias27_a": BIAS[setting],
                                       "amplitude_a": amplitude, "amplitude_ratio": amplitude / I_DC}})
    return points


# RECORDS

def write_record(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


# SUMMARY

def at(rows, key, target):
    """The row whose key equals target to nine digits, or None."""
    found = [row for row in rows if math.isclose(row[key], target, rel_tol=1e-9)]
    return found[0] if found else None


def f0_summary(rows, corners):
    lines = ["corner   f0 error at 100 Hz, 1 kHz, 8 kHz, 16 kHz (%)   Q range"]
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner]
        cells = []
        for f0 in (100.0, 1e3, 8e3, 16e3):
            row = at(mine, "f0_nominal_hz", f0)
            cells.append(f"{row['f0_err_pct']:+7.2f}" if row and row["status"] == "ok" else " failed")
        quality = [row["q"] for row in mine if row["status"] == "ok"]
        spread = f"{min(quality):.3f} to {max(quality):.3f}" if quality else "none"
        lines.append(f"{corner:8s} {' '.join(cells)}   {spread}")
    return lines


def thd_summary(rows, corners):
    lines = ["corner   THD at I_DC/2, 1 kHz and 8 kHz (%)   tone (Hz)"]
    for corner in corners:
        thd, tones = [], []
        for setting in ("1k", "8k"):
            row = at([row for row in rows if row["corner"] == corner and row["setting"] == setting],
                     "amplitude_ratio", 0.5)
            ok = row and row["status"] == "ok"
            thd.append(f"{row['thd_pct']:6.3f}" if ok else "failed")
            tones.append(f"{row['tone_hz']:7.1f}" if ok else " failed")
        lines.append(f"{corner:8s} {' '.join(thd)}   {' '.join(tones)}")
    return lines


RECORDS = {
    "f0": ("f0_vs_bias.csv", F0_COLUMNS, f0_points, f0_summary),
    "thd": ("thd_vs_amplitude.csv", THD_COLUMNS, thd_points, thd_summary),
}


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flonda_meas.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--run", required=True, help="model bench run, one folder a corner")
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, choices=(1, 2), default=2)
    args = parser.parse_args(argv)

    name, columns, points_of, summary_of = RECORDS[args.record]
    path = os.path.join(args.out, name)
    osdi = os.path.abspath(args.osdi)
    start = time.monotonic()
    try:
        # A record left from an earlier run must not reach the plots when this one stops early.
        if os.path.exists(path):
            os.remove(path)
        if not os.path.isfile(osdi):
            raise BenchError(f"{osdi}: missing")
        folder = os.path.abspath(os.path.join(args.out, "runs", args.record))
        shutil.rmtree(folder, ignore_errors=True)
        points = points_of(args.run, osdi, args.corners, folder)
    except (BenchError, OSError) as error:
        print(f"records {args.record}: {error}", file=sys.stderr)
        return 1
    rows = run_points(points, args.jobs)
    write_record(path, columns, rows)

    failed = [row for row in rows if row["status"] != "ok"]
    print("\n".join(summary_of(rows, args.corners)))
    for row in failed:
        print(f"{row['corner']} " + ", ".join(f"{key}={row[key]:.4g}" for key in columns[1:4] if isinstance(row.get(key), float))
              + f" {row['status']}")
    print(f"wrote {path}, {len(rows) - len(failed)} of {len(rows)} points, {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
