"""Output currents of the bias tree alone over their design multiples, and their supply ripple at f0.

Reads currents_SETTING.txt and ripple_SETTING.txt in $SIGNOFF_DIR.
"""

import math
import os
import sys

from flonda_meas import measure
from flonda_meas.post import emit, need, read_scalars, run_dir

SETTINGS = ("8k", "1k")

# The deck ripples vdd at the channel's f0 at each setting.
F0_HZ = {"8k": 7.4e3, "1k": 1.0e3}

# I_b is the current of the four ib_ref units, kb = 10/4 times I_bias. A pfet
# unit on pgate_bias and a sink unit on ngate_sink each carry I_b/4, and iq_1
# has the width of 58/24 sink units.
KB = 10 / 4
IB_MULTIPLES = {
    "ib_l1": 8 / 4, "ib_a2": 2 / 4, "ib_6": 8 / 4, "ib_l2": 4 / 4, "ib_a3": 1 / 4, "ib_9": 5 / 4,
    "ia_1": 10 / 4, "ia_2": 5 / 4, "iq_1": 58 / 24 / 4,
}

# A pfet unit on pgate_dc carries I_DC/4, and itm has two of the idc
# input's four units.
IDC_MULTIPLES = {
    "idc_off": 18 / 4, "idc_a1": 3 / 4, "idc_p": 4 / 4, "idc_a4": 1 / 4, "idc_cas": 2 / 4,
    "itm": 2 / 4,
}


def ratios(values, multiples, reference, setting):
    """Each output over its multiple of the reference current, printed; returns the errors in %."""
    errors = []
    for name, multiple in multiples.items():
        (current,) = need(values, name)
        ratio = current / (multiple * reference)
        emit(f"{name}_{setting}", ratio)
        errors.append(100 * (ratio - 1))
    return errors


def worst(errors):
    return max(errors, key=abs)


def read_ripple(path):
    """The ac sweep's frequency and each output's complex current per volt of vdd ripple."""
    frequency = None
    currents = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "frequency" and len(fields) == 2:
                    frequency = float(fields[1])
                elif len(fields) == 3:
                    currents[fields[0]] = complex(float(fields[1]), float(fields[2]))
                else:
                    raise ValueError
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: expected 'name real imag'") from None
    if frequency is None:
        raise measure.MeasureError(f"{path}: no frequency, so the ac run did not finish")
    return frequency, currents


def ripples(values, currents, setting):
    """Each output's relative ripple per volt, |i_ac / i_dc|, printed; returns the worst of the I_b outputs."""
    worst_ib = 0.0
    for name in list(IB_MULTIPLES) + list(IDC_MULTIPLES):
        (level,) = need(values, name)
        (ripple,) = need(currents, name)
        if level == 0:
            raise measure.MeasureError(f"{name} carries no current at the {setting} setting")
        relative = abs(ripple / level)
        emit(f"ripple_{name}_{setting}", relative)
        if name in IB_MULTIPLES:
            worst_ib = max(worst_ib, relative)
    return worst_ib


def main():
    try:
        ib_errors, idc_errors = [], []
        for setting in SETTINGS:
            values = read_scalars(os.path.join(run_dir(), f"currents_{setting}.txt"))
            bias, reference, well, sink_gate = need(values, "ibias", "idc", "vwell", "ngate_sink")
            if not (bias > 0 and reference > 0):
                raise measure.MeasureError(f"no bias current at the {setting} setting")
            ib_errors += ratios(values, IB_MULTIPLES, KB * bias, setting)
            idc_errors += ratios(values, IDC_MULTIPLES, reference, setting)
            emit(f"vwell_{setting}_v", well)
            emit(f"ngate_sink_{setting}_v", sink_gate)
            frequency, currents = read_ripple(os.path.join(run_dir(), f"ripple_{setting}.txt"))
            if not math.isclose(frequency, F0_HZ[setting], rel_tol=1e-6):
                raise measure.MeasureError(f"ripple at {frequency} Hz, not at f0 of the {setting} setting")
            emit(f"ripple_worst_{setting}", ripples(values, currents, setting))
        emit("ib_err_pct", worst(ib_errors))
        emit("idc_err_pct", worst(idc_errors))
    except (OSError, measure.MeasureError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
