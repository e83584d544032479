"""Loss bench: the lossless section's net DC loss from the operating point of the model bench's block run at the fit setting."""

import sys

from flonda_meas import bias, measure, model_bench
from flonda_meas.model_bench import BenchError
from flonda_meas.post import emit

# The fit setting runs alone, with no other setting to compare its feed's
# share of I_bias with, so the share is held to the tree's unit count. A
# collapsed level-shift cascode leaves its feed about a tenth of it.
STALL = {"share": bias.KB * bias.IB_MULTIPLES["ib_l2"], "tolerance": 0.1}


def figures(ops):
    """A2 in percent and the currents that make it, in nA, from the operating points by setting."""
    model_bench.checked_shares(ops, **STALL)
    flow = model_bench.currents(ops["fit"], "fit")
    if not flow["ib2"] > 0:
        raise BenchError(f"the lossless section's I_b is {flow['ib2']:.4g} A")
    return {"a2_pct": 100 * model_bench.lossless_loss(flow), "i_b2_na": 1e9 * flow["ib2"],
            "i_a2_na": 1e9 * flow["a2"], "i_l2_na": 1e9 * flow["l2"], "i_amp_na": 1e9 * flow["amp2"]}


def main():
    folder, root, header, netlist, probe = model_bench.bench_inputs()
    ops = model_bench.block_runs(folder, root, header, netlist, probe, sweep=False, settings=("fit",), **STALL)
    for name, value in figures(ops).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError) as error:
        print(f"loss bench: {error}", file=sys.stderr)
        sys.exit(1)
