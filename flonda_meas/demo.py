"""Run the channel's small-signal benches at tt and plot the pin response."""

import glob
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from flonda_meas import measure  # noqa: E402

SETTINGS = (("ac250", "250 Hz setting"), ("ac1k", "1 kHz setting"), ("ac8k", "8 kHz setting"))


def response(bench):
    subprocess.run(["signoff", "sim", "signoff/flonda.toml", bench, "--corner", "tt", "--samples", "0"],
                   check=True, stdout=subprocess.DEVNULL)
    found = glob.glob(f"build/signoff/flonda.sim.{bench}/spec/{bench}/tt*/response.txt")
    if len(found) != 1:
        raise measure.MeasureError(f"{bench}: expected one response file, found {len(found)}")
    return measure.read_columns(found[0], 2)


def main(out="build/demo/response.png"):
    os.makedirs(os.path.dirname(out), exist_ok=True)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for bench, label in SETTINGS:
        freq, mag = response(bench)
        centre, _ = measure.peak(freq, mag)
        axis.loglog(freq, mag, label=f"{label}, f0 {centre:.0f} Hz, Q {measure.quality(freq, mag):.2f}")
    axis.set_xlim(1, 1e6)
    axis.set_ylim(1e-3, 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("iout / iin")
    axis.set_title("Flonda pin response, extracted sections, tt")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
