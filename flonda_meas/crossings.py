"""Summary table of runs of several cases, from each case's signoff sim log."""

import os
import re
import sys

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CLOSING = "Not a sign-off."


def read_case(path):
    """Row verdicts, exit status and wall time of one case's log.

    A log that is missing or that signoff did not close counts as unfinished.
    """
    case = {"rows": {}, "exit": None, "wall": None, "finished": False}
    if not os.path.exists(path):
        return case
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            match = ROW.match(line)
            if match:
                name, status, detail = match.groups()
                status = status.replace(" on the schematic", "").strip()
                value = None
                if status in ("met", "missed"):
                    number = NUMBER.search(detail)
                    value = float(number.group()) if number else None
                case["rows"].setdefault(name, []).append((status, value))
            elif line.startswith(CLOSING):
                case["finished"] = True
            elif line.startswith("exit "):
                case["exit"] = int(line.split()[1])
            elif line.startswith("wall "):
                case["wall"] = int(line.split()[1])
    return case


def cell(verdicts):
    if not verdicts:
        return "-"
    shown = []
    for status, value in verdicts:
        shown.append(f"{value:.5g} {status}" if value is not None else status)
    return ", ".join(shown)


def summary(folder, names, title="Crossings, nominal seed"):
    """The summary text and the count of verdicts not met and cases unfinished."""
    cases = {name: read_case(os.path.join(folder, f"{name}.log")) for name in names}
    rows = []
    for case in cases.values():
        rows.extend(row for row in case["rows"] if row not in rows)
    cells = {name: [cell(case["rows"].get(row)) for row in rows] for name, case in cases.items()}
    widths = {name: max([len(name)] + [len(text) for text in cells[name]]) + 2 for name in cases}
    first = max([len(row) for row in rows] + [len("row")]) + 2

    # CASES
    lines = [title, ""]
    lines.append(f"{'case':<16}{'finished':<10}{'exit':<6}wall")
    for name, case in cases.items():
        finished = "yes" if case["finished"] else "NO"
        code = "-" if case["exit"] is None else str(case["exit"])
        wall = "-" if case["wall"] is None else f"{case['wall']} s"
        lines.append(f"{name:<16}{finished:<10}{code:<6}{wall}")
    lines.append("")

    # VERDICTS
    lines.append((f"{'row':<{first}}" + "".join(f"{name:<{widths[name]}}" for name in cases)).rstrip())
    for index, row in enumerate(rows):
        lines.append((f"{row:<{first}}" + "".join(f"{cells[name][index]:<{widths[name]}}" for name in cases)).rstrip())
    verdicts = [verdict for case in cases.values() for found in case["rows"].values() for verdict in found]
    unmet = sum(1 for status, _ in verdicts if status != "met")
    unfinished = sum(1 for case in cases.values() if not case["finished"])
    lines.append("")
    lines.append(f"{len(verdicts) - unmet} of {len(verdicts)} verdicts met, {unmet} not met, "
                 f"{unfinished} of {len(cases)} cases unfinished")
    return "\n".join(lines) + "\n", unmet + unfinished


def main(argv):
    args = argv[1:]
    title = {}
    if args[:1] == ["--title"] and len(args) > 1:
        title["title"] = args[1]
        args = args[2:]
    if len(args) < 2:
        print("usage: python3 -m flonda_meas.crossings [--title TEXT] FOLDER CASE...", file=sys.stderr)
        return 2
    text, problems = summary(args[0], args[1:], **title)
    with open(os.path.join(args[0], "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
