"""Model bench: the model's parameters from block runs, and its peak frequency against the transistors.

Run by signoff as a command bench at one corner and seed. Everything it writes
goes into $SIGNOFF_DIR, and it exits non-zero when a simulation fails.
"""

import math
import os
import subprocess
import sys

import numpy as np

from flonda_meas import measure
from flonda_meas.post import I_DC, REST_TOLERANCE, emit

BIAS = {"1k": 2.113e-9, "8k": 16.90e-9}
BIAS_FIT = math.sqrt(BIAS["1k"] * BIAS["8k"])
SETTINGS = ("1k", "8k", "fit")
PIN_SHARE = 0.25
SENSOR_R, SENSOR_C = 100e9, 2e-12
PARAMETERS = ("n", "n_rise", "bias_ref", "c1", "c2", "c1_rise", "c2_rise", "c_b1", "c_b2", "c_in", "ib_ratio1", "ib_ratio2", "il_ratio1",
              "il_ratio2", "ia_ratio1", "leak", "leak_ss", "leak_ss_rise", "clamp_fwd", "clamp_rev", "idc_ratio", "ioff_ratio", "v_in",
              "v_bias", "v_dc", "idd_bias", "idd_dc")
COMPARED = ("1k", "8k")

# The probe's ammeters sit between the bias tree and the nets it feeds, and
# in the supply of each section.
METERED_BIAS = ("ib_l1", "ib_a2", "ib_l2", "ib_a3", "idc_off", "ia_1", "iq_1", "ia_2")
METERED_SUPPLY = ("flonda_damped", "flonda_lossless")


class BenchError(RuntimeError):
    """Raised when a simulation fails or its output can't be read."""


# NETLIST

def subcircuits(text):
    """Ports and body lines of every subcircuit in a SPICE text, continuation lines joined."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found, name = {}, None
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def probe_lines(channel_text, cells_text):
    """The channel of flonda.spice at the top level, with ammeters."""
    channel = subcircuits(channel_text)
    cells = subcircuits(cells_text)
    open_ports, open_body = channel["flonda_open"]
    closed_ports, closed_body = channel["flonda"]
    (closing,) = [words for words in closed_body if words[0].lower().startswith("x")]
    nets = dict(zip(open_ports, closing[1:-1]))
    nets.update(dict(zip(closed_ports, closed_ports)))
    nets["vss"] = "0"

    lines = []
    for words in open_body:
        name, cell = words[0], words[-1]
        if not name.lower().startswith("x"):
            lines.append(" ".join([name] + [nets.get(word, word) for word in words[1:3]] + words[3:]))
            continue
        if cell not in cells:
            raise BenchError(f"cell {cell} of flonda.spice is not in the netlist")
        ports = cells[cell][0]
        wired = [nets.get(word, word) for word in words[1:-1]]
        if len(ports) != len(wired):
            raise BenchError(f"{name}: {len(wired)} nets for {len(ports)} ports of {cell}")
        for index, port in enumerate(ports):
            if cell == "flonda_bias" and port in METERED_BIAS:
                lines.append(f"vm_{port} bias_{port} {wired[index]} 0")
                wired[index] = f"bias_{port}"
            elif cell in METERED_SUPPLY and port == "vdd":
                lines.append(f"vm_{cell} vdd vdd_{cell} 0")
                wired[index] = f"vdd_{cell}"
            elif cell == "flonda_lossless" and port == "z1":
                # the lossless cell reaches z1 only through the start-up clamp
                lines.append(f"vm_clamp {wired[index]} clamp_z1 0")
                wired[index] = "clamp_z1"
        lines.append(" ".join([name] + wired + [cell]))
    return lines


# DECKS

OP_VECTORS = ("v(b1) v(b2) v(z1) v(z2) v(vp) v(in) v(iin) v(ibias) v(idc) v(tempc) i(vmbias) i(vmout) i(vdd) "
              + " ".join(f"i(vm_{port})" for port in METERED_BIAS + METERED_SUPPLY) + " i(vm_clamp)")
AC_VECTORS = "v(b1) v(b2) v(z1) v(z2) v(vp) v(in) v(iin) i(vmsen)"


def stimulus(bias):
    return "\n".join([
        f".param ibias27={bias:.6g} idc={I_DC:.6g} ramp=0 tramp=10u sensor_ac=1 tester_ac=0",
        ".param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0",
        ".param test_start=0 test_end=0 test_time=1",
    ])


def transistor_deck(root, header, netlist, probe, tag, ramp_ms=0, sweep=True):
    """One setting of the blocks: its operating point, then the closed-loop response or the sweep for the fit.

    Each setting runs in its own ngspice run, because an operating point
    found after a reset of another setting can stop short of its rest. When
    Newton, gmin and source stepping fail, the transient operating point runs
    for 30 ms, with its sources ramped over ramp_ms. Without sweep the deck
    stops after the operating point.
    """
    bias = BIAS_FIT if tag == "fit" else BIAS[tag]
    control = ["set num_threads=1", "set wr_singlescale", f"optran 1 1 1 10u 30m {ramp_ms}m",
               "op", f"print {OP_VECTORS} > op_{tag}.txt"]
    if sweep:
        centre = measure.nominal_f0(bias, 27)
        control += [f"ac dec 20 {centre / 2:.6g} {2 * centre:.6g}", f"wrdata fit_{tag}.txt {AC_VECTORS}"]
    if sweep and tag != "fit":
        control += ["ac dec 60 1 1meg", *response_lines(tag)]
    return "\n".join([
        f"* Flonda blocks at the {tag} setting",
        f".include {header}", f".include {netlist}", stimulus(bias),
        f".include {root}/benches/harness.sp", *probe, "", ".control", *control, ".endc", ".end", ""])


def response_lines(tag, prefix=""):
    """Control lines that write the pin's response, as magnitude and as real and imaginary parts."""
    return ["let mag = abs(i(vmout))", "let re = real(i(vmout))", "let im = imag(i(vmout))",
            f"wrdata {prefix}response_{tag}.txt mag", f"wrdata {prefix}response_complex_{tag}.txt re im"]


def model_lines(values):
    """The model's card and its instance in place of the channel of the benches."""
    card = " ".join(f"{name}={values[name]:.8g}" for name in PARAMETERS)
    return [f".model flonda_model flonda_channel {card}",
            "nchannel vdd 0 iin itst ibias idc test iout ipad flonda_model"]


def read_parameters(path):
    """The model's parameters from a model bench's command.log."""
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals and name in PARAMETERS:
                values[name] = float(value)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path}: no " + ", ".join(missing))
    return values


def model_deck(root, header, osdi, values, prefix="model_"):
    control = [f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale"]
    for tag in COMPARED:
        if tag != COMPARED[0]:
            control += [f"alterparam ibias27={BIAS[tag]:.6g}", "reset"]
        control += ["op", f"print i(vmout) > {prefix}op_{tag}.txt", "ac dec 60 1 1meg", *response_lines(tag, prefix)]
    return "\n".join([
        "* Flonda model at both settings", f".include {header}", stimulus(BIAS["1k"]),
        f".include {root}/benches/harness.sp", *model_lines(values),
        "", ".control", *control, ".endc", ".end", ""])


def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        text = log.read()
    if done.returncode != 0 or "\nError" in text or "error:" in text.lower():
        raise BenchError(f"{name}: ngspice failed, see {name}.log")


# READING

def read_op(path):
    """An ngspice 'print' file of scalars, as a dictionary by vector name."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{path}:{number}: not 'vector = number'") from None
            if not equals:
                raise BenchError(f"{path}:{number}: not 'vector = number'")
    return values


def read_complex(path, names):
    """A wrdata file of complex vectors: frequency, then real and imaginary of each."""
    freq, *parts = measure.read_columns(path, 1 + 2 * len(names))
    return freq, {name: parts[2 * k] + 1j * parts[2 * k + 1] for k, name in enumerate(names)}


def checked_rest(op, tag):
    rest = op["i(vmout)"]
    if abs(rest / I_DC - 1) > REST_TOLERANCE:
        raise BenchError(f"{tag}: pin rests at {1e9 * rest:.4g} nA in the operating point")
    return rest


def stalled_settings(ops, tolerance=0.03, share=None):
    """Settings whose bias feeds do not take their share of I_bias, the median of the settings' or the one given.

    With the lossless level shift's regulated cascode collapsed, its pfet
    feed runs out of headroom and carries a fraction of its share, while the
    pin still rests near I_DC.
    """
    shares = {tag: abs(op["i(vm_ib_l2)"] / op["i(vmbias)"]) for tag, op in ops.items()}
    middle = sorted(shares.values())[len(shares) // 2] if share is None else share
    return [tag for tag, found in shares.items() if abs(found / middle - 1) > tolerance]


def checked_shares(ops, **limits):
    stalled = stalled_settings(ops, **limits)
    if stalled:
        raise BenchError("the bias feeds stop short of their share of I_bias at " + ", ".join(stalled))


def thermal(op):
    return measure.BOLTZMANN * (op["v(tempc)"] + 273.15) / measure.CHARGE


# PARAMETERS

def currents(op, tag):
    """Section currents of one operating point, from the probe's ammeters."""
    got = {port: abs(op[f"i(vm_{port})"]) for port in METERED_BIAS}
    pin = checked_rest(op, tag)
    out = pin / PIN_SHARE
    core_in = I_DC + got["idc_off"]
    mi1 = op["i(vm_flonda_damped)"]
    mi2 = op["i(vm_flonda_lossless)"]
    clamp = -op["i(vm_clamp)"]
    ib1 = mi1 * out / core_in
    net1 = got["ia_1"] + got["iq_1"] - got["ib_l1"] - got["ib_a2"]
    sub1 = mi1 - net1 + clamp
    x = sub1 * out / ib1
    ib2 = mi2 * x / out
    net2 = got["ia_2"] - got["ib_l2"] - got["ib_a3"]
    return {"bias": abs(op["i(vmbias)"]), "out": out, "x": x, "core_in": core_in, "clamp": clamp,
            "mi1": mi1, "mi2": mi2, "ib1": ib1, "ib2": ib2, "sub1": sub1, "sub2": mi2 - net2 - clamp,
            "net1": net1, "net2": net2, "l1": got["ib_l1"], "l2": got["ib_l2"], "off": got["idc_off"],
            "a2": got["ia_2"], "amp2": got["ib_a3"], "idd": abs(op["i(vdd)"])}


def clamp_terms(share, offset, thermal_voltage):
    """The clamp's forward and reverse terms over I_b, from its current and z2 - z1 at rest.

    In weak inversion the stack from z2 to z1 carries a forward term that
    grows as exp((z2 - z1) / n U_T) and a reverse one that falls as
    exp(-(n - 1) (z2 - z1) / n U_T). Their ratio at rest is exp(offset / U_T),
    and their difference is the clamp's rest current.
    """
    ratio = math.exp(-offset / thermal_voltage)
    if abs(1 - ratio) < 0.05:
        raise BenchError(f"z2 rests {1e3 * offset:.3g} mV from z1, too close to split the clamp's terms")
    forward = share / (1 - ratio)
    if not forward > 0:
        raise BenchError(f"the clamp's rest current ({share:.3g} I_b) has the wrong sign for z2 - z1 = {offset:.3g} V")
    return {"clamp_fwd": forward, "clamp_rev": forward * ratio}


def lossless_loss(flow):
    """The lossless section's net DC loss, (I_a2 - I_L2 - I_amp) / I_b, signed."""
    return flow["net2"] / flow["ib2"]


def slope_factor(points):
    """n at the middle of three (current, V_GS, U_T) points, and its rise per e-fold of current.

    The V_GS of one device at three currents gives two chord slopes. For a
    slope that rises linearly in the log of the current, each chord is the
    slope at its middle, so their difference gives the rise.
    """
    if len(points) != 3:
        raise BenchError("the slope factor needs exactly three currents")
    points = sorted((math.log(current), vgs, ut) for current, vgs, ut in points)
    chords, middles = [], []
    for (l0, v0, ut), (l1, v1, _) in zip(points, points[1:]):
        if l1 - l0 < 0.1:
            raise BenchError("the three currents of the slope factor are too close")
        chords.append((v1 - v0) / (ut * (l1 - l0)))
        middles.append(0.5 * (l0 + l1))
    rise = (chords[1] - chords[0]) / (middles[1] - middles[0])
    return chords[0] + rise * (points[1][0] - middles[0]), rise


def capacitances(freq, ac, fit, slope):
    """Each log node's capacitance from its current balance in the closed loop.

    A level-shift node lags its capacitor node by the charge its gates take
    from the level-shift current. A capacitor node takes what its translinear
    input, its subtraction and its level-shift node leave over.
    """
    omega = 2 * math.pi * freq
    s = 1j * omega
    v1, vb1 = ac["v(z1)"] - ac["v(vp)"], ac["v(b1)"] - ac["v(vp)"]
    v2, vb2 = ac["v(z2)"] - ac["v(vp)"], ac["v(b2)"] - ac["v(vp)"]
    vin = ac["v(in)"] - ac["v(vp)"]
    chip = ac["i(vmsen)"] - ac["v(iin)"] * (s * SENSOR_C + 1 / SENSOR_R)
    found = {
        "c_in": (chip - fit["core_in"] * vin / slope) / (s * vin),
        "c_b1": (v1 / vb1 - 1) * fit["l1"] / (s * slope),
        "c_b2": (v2 / vb2 - 1) * fit["l2"] / (s * slope),
    }
    found["c1"] = (fit["mi1"] * (vin - v1) / slope - found["c_b1"].real * s * vb1
                   - fit["sub1"] * (vb2 - vb1) / slope) / (s * v1)
    found["c2"] = (fit["mi2"] * (vb1 - v2) / slope - found["c_b2"].real * s * vb2
                   + fit["sub2"] * vb2 / slope) / (s * v2)
    return {name: float(np.median(value.real)) for name, value in found.items()}


def parameters(folder):
    ops = {tag: read_op(os.path.join(folder, f"op_{tag}.txt")) for tag in SETTINGS}
    flows = {tag: currents(op, tag) for tag, op in ops.items()}
    checked_shares(ops)
    n, n_rise = slope_factor([(flows[tag]["l2"], op["v(b2)"] - op["v(z2)"], thermal(op)) for tag, op in ops.items()])
    fit, low, high = flows["fit"], flows["1k"], flows["8k"]

    # The state capacitances at each setting, each with that setting's
    # slope. They grow with the bias, so the model takes their rise per
    # e-fold of I_bias from the 1 kHz and 8 kHz fits.
    found = {}
    for tag, op in ops.items():
        slope = (n + n_rise * math.log(flows[tag]["bias"] / fit["bias"])) * thermal(op)
        freq, ac = read_complex(os.path.join(folder, f"fit_{tag}.txt"), AC_VECTORS.split())
        found[tag] = capacitances(freq, ac, flows[tag], slope)
    caps = found["fit"]
    span = math.log(high["bias"] / low["bias"])
    for name in ("c1", "c2"):
        if not found["1k"][name] > 0 < found["8k"][name]:
            raise BenchError(f"{name} is not positive at both settings")
        caps[f"{name}_rise"] = math.log(found["8k"][name] / found["1k"][name]) / span
    idd_bias = (high["idd"] - low["idd"]) / (high["bias"] - low["bias"])
    return {
        "n": n, "n_rise": n_rise, "bias_ref": fit["bias"], **caps,
        "ib_ratio1": fit["ib1"] / fit["bias"], "ib_ratio2": fit["ib2"] / fit["bias"],
        "il_ratio1": fit["l1"] / fit["ib1"], "il_ratio2": fit["l2"] / fit["ib2"],
        "ia_ratio1": 1 + fit["net1"] / fit["ib1"], "leak": lossless_loss(fit), "leak_ss": 0.0, "leak_ss_rise": 0.0,
        **clamp_terms(fit["clamp"] / fit["ib2"], ops["fit"]["v(z2)"] - ops["fit"]["v(z1)"], thermal(ops["fit"])),
        "idc_ratio": fit["sub2"] * fit["x"] / fit["ib2"] / I_DC,
        "ioff_ratio": fit["off"] / I_DC,
        "v_in": ops["fit"]["v(iin)"],
        "v_bias": ops["fit"]["v(ibias)"], "v_dc": ops["fit"]["v(idc)"],
        "idd_bias": idd_bias, "idd_dc": (low["idd"] - idd_bias * low["bias"]) / I_DC,
    }


def effective_loss(folder, name):
    """The effective lossless loss, signed, from a complex response at 1 Hz against the peak."""
    freq, real, imag = measure.read_columns(os.path.join(folder, name), 3)
    return measure.loss_pct(freq, real + 1j * imag) / 100


def small_signal_loss(transistors, bare, bias, bias_ref):
    """leak_ss at bias_ref and its rise per e-fold of I_bias, from the effective loss at two settings.

    The small-signal part is what the transistors' effective loss holds
    beyond the model's own without it, whose net DC loss and clamp already
    count every current that the operating point shows. The model's loss
    moves one for one with leak_ss.
    """
    low, high = sorted(transistors, key=lambda tag: bias[tag])
    span = math.log(bias[high] / bias[low])
    if not span > 0.1:
        raise BenchError("the two settings of the small-signal loss are too close")
    remainder = {tag: transistors[tag] - bare[tag] for tag in (low, high)}
    rise = (remainder[high] - remainder[low]) / span
    return remainder[low] + rise * math.log(bias_ref / bias[low]), rise


def larger_difference(diffs):
    """The difference of larger magnitude, with its sign."""
    if not diffs or not all(math.isfinite(value) for value in diffs):
        raise BenchError("no finite difference to compare")
    return max(diffs, key=abs)


def bench_inputs():
    """The run folder, the project's root, the header, the netlist and the probe's lines, from signoff's variables."""
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = os.getcwd()
    with open(os.path.join(root, "flonda.spice")) as handle:
        channel = handle.read()
    with open(netlist) as handle:
        probe = probe_lines(channel, handle.read())
    return folder, root, header, netlist, probe


def block_runs(folder, root, header, netlist, probe, sweep=True, settings=SETTINGS, **limits):
    """The settings of the blocks, each in its own ngspice run, and their operating points.

    The transient operating point, with every source switched on at once,
    can leave the lossless level shift's regulated cascode collapsed, a
    state that the pin check passes. Such a setting runs once more with its
    sources ramped over 5 ms, as at power-up.
    """
    for tag in settings:
        simulate(folder, f"blocks_{tag}", transistor_deck(root, header, netlist, probe, tag, sweep=sweep))
    ops = {tag: read_op(os.path.join(folder, f"op_{tag}.txt")) for tag in settings}
    stalled = stalled_settings(ops, **limits)
    for tag in stalled:
        simulate(folder, f"blocks_{tag}_again", transistor_deck(root, header, netlist, probe, tag, 5, sweep))
        ops[tag] = read_op(os.path.join(folder, f"op_{tag}.txt"))
    return ops


def main():
    folder, root, header, netlist, probe = bench_inputs()
    block_runs(folder, root, header, netlist, probe)
    values = parameters(folder)

    osdi = os.path.join(folder, "flonda.osdi")
    built = subprocess.run(["openvaf", os.path.join(root, "model", "flonda.va"), "-o", osdi],
                           capture_output=True, text=True)
    if built.returncode != 0 or not os.path.exists(osdi):
        raise BenchError("openvaf failed: " + built.stderr.strip()[-400:])

    # SMALL-SIGNAL LOSS
    # The model runs once without it, and takes the rest of the transistors'
    # effective loss at each setting.
    simulate(folder, "model_bare", model_deck(root, header, osdi, values, "bare_"))
    losses, bare, bias = {}, {}, {}
    for tag in COMPARED:
        checked_rest(read_op(os.path.join(folder, f"bare_op_{tag}.txt")), f"model without leak_ss, {tag}")
        losses[tag] = effective_loss(folder, f"response_complex_{tag}.txt")
        bare[tag] = effective_loss(folder, f"bare_response_complex_{tag}.txt")
        bias[tag] = abs(read_op(os.path.join(folder, f"op_{tag}.txt"))["i(vmbias)"])
    values["leak_ss"], values["leak_ss_rise"] = small_signal_loss(losses, bare, bias, values["bias_ref"])
    for name in PARAMETERS:
        emit(name, values[name])
    emit("leak_pct", 100 * values["leak"])
    simulate(folder, "model", model_deck(root, header, osdi, values))

    # COMPARISON
    diffs, skirts, skirt_diffs = [], [], []
    for tag in COMPARED:
        checked_rest(read_op(os.path.join(folder, f"model_op_{tag}.txt")), f"model {tag}")
        transistors = measure.read_columns(os.path.join(folder, f"response_{tag}.txt"), 2)
        model = measure.read_columns(os.path.join(folder, f"model_response_{tag}.txt"), 2)
        peaks = measure.peak(*transistors)[0], measure.peak(*model)[0]
        emit(f"f0_transistors_{tag}_hz", peaks[0])
        emit(f"f0_model_{tag}_hz", peaks[1])
        far = measure.skirt_db(*transistors, 100), measure.skirt_db(*model, 100)
        emit(f"far_skirt_transistors_{tag}_db", far[0])
        emit(f"far_skirt_model_{tag}_db", far[1])
        emit(f"loss_transistors_{tag}_pct", 100 * losses[tag])
        emit(f"loss_model_{tag}_pct", 100 * effective_loss(folder, f"model_response_complex_{tag}.txt"))
        diffs.append(measure.error_pct(peaks[1], peaks[0]))
        skirts.append(far[1])
        skirt_diffs.append(far[1] - far[0])
    emit("f0_diff_pct", larger_difference(diffs))
    emit("far_skirt_db", min(skirts))
    emit("far_skirt_diff_db", larger_difference(skirt_diffs))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
