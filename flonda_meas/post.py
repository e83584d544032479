"""Figures from a bench's files in $SIGNOFF_DIR, printed as 'name = value'."""

import math
import os
import sys

import numpy as np

from flonda_meas import measure

I_DC = 20e-9
REST_TOLERANCE = 0.2
# The ac benches read the loss from the response at 1 Hz. The whole-channel
# bench's tones must sit within 1% of the peak of their sweep, and be equal
# within 1% at the input.
LOSS_HZ = 1.0
TONE_ON_PEAK = 0.01
EQUAL_TONES = 0.01


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return folder


def read_scalars(path):
    """Read 'name value' lines written by the deck's echo commands."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise measure.MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError("missing " + ", ".join(missing))
    return [values[name] for name in names]


def emit(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def operating_point(folder):
    """Read op.txt and check the pin current of the deck's first operating point.

    The operating point converges only by gmin or source stepping, and ngspice
    goes on from a false one without a word, so the run fails unless the pin
    rests within 20% of I_DC there.
    """
    values = read_scalars(os.path.join(folder, "op.txt"))
    emit("iout_rest_na", checked_rest(values, "iout_rest_na", "the operating point"))
    return values


def checked_rest(values, name, where):
    """The pin current under a name of op.txt, in nA, which must lie within 20% of I_DC."""
    (rest,) = need(values, name)
    low, high = 1e9 * I_DC * (1 - REST_TOLERANCE), 1e9 * I_DC * (1 + REST_TOLERANCE)
    if not low <= rest <= high:
        raise measure.MeasureError(f"pin rests at {rest:.4g} nA in {where}, outside {low:.4g} to {high:.4g} nA")
    return rest


# BENCHES

def ac(folder):
    bias, temp = need(operating_point(folder), "ibias", "temp")
    freq, mag = measure.read_columns(os.path.join(folder, "response.txt"), 2)
    centre, top = measure.peak(freq, mag)
    emit("f0_hz", centre)
    emit("f0_err_pct", measure.error_pct(centre, measure.nominal_f0(bias, temp)))
    emit("q", measure.quality(freq, mag))
    emit("skirt_db", measure.skirt_db(freq, mag))
    emit("peak_gain", top)
    emit("far_skirt_db", measure.skirt_db(freq, mag, 100))
    freq_c, real, imag = measure.read_columns(os.path.join(folder, "response_complex.txt"), 3)
    if freq_c.shape != freq.shape or not np.allclose(freq_c, freq, rtol=1e-6, atol=0):
        raise measure.MeasureError("the magnitude and the complex response have different sweeps")
    emit("loss_pct", measure.loss_pct(freq_c, real + 1j * imag, LOSS_HZ))


def quiescent(folder):
    operating_point(folder)
    for setting in ("1k", "8k"):
        time, current = measure.read_columns(os.path.join(folder, f"rest_{setting}.txt"), 2)
        stop = float(time[-1])
        level = measure.mean_over(time, current, stop / 2, stop)
        drift = measure.mean_over(time, current, 3 * stop / 4, stop) - measure.mean_over(time, current, stop / 2, 3 * stop / 4)
        if abs(drift) > 0.002 * I_DC:
            raise measure.MeasureError(f"output still moving at the {setting} setting ({drift:.3g} A)")
        emit(f"iout_err_{setting}_pct", measure.error_pct(level, I_DC))


def thd(folder):
    (tone,) = need(operating_point(folder), "tone")
    time, current = measure.read_columns(os.path.join(folder, "tone.txt"), 2)
    emit("thd_pct", measure.thd_pct(time, current, tone))
    start = float(time[-1]) - 8 / tone
    emit("iout_min_na", 1e9 * float(np.min(current[time >= start])))
    emit("tone_hz", tone)


def tgain(folder):
    pad, pin = need(operating_point(folder), "ipad", "iout")
    if pin <= 0:
        raise measure.MeasureError("no output current in test mode")
    emit("gain", pad / pin)
    emit("ipad_na", 1e9 * pad)


def idd(folder):
    operating_point(folder)
    time, current = measure.read_columns(os.path.join(folder, "supply.txt"), 2)
    stop = float(time[-1])
    emit("idd_ua", 1e6 * measure.mean_over(time, current, stop / 2, stop))


def func(folder):
    """Output at f0 over the outputs at f0/10 and 10 f0, for three equal tones on the measured peak.

    The tones of each mode sit on the peak of that mode's sweep: the pin in
    normal mode and the pad in test mode. The window is the record's last two
    periods of f0/10, a whole number of periods of every tone. The record's
    third column is the input, whose three tones must be equal.
    """
    values = operating_point(folder)
    emit("iout_rest_normal_na", checked_rest(values, "iout_rest_normal_na", "the normal-mode operating point"))
    peaks = {}
    for name in ("test_pin", "test_pad", "normal_pin"):
        freq, mag = measure.read_columns(os.path.join(folder, f"{name}.txt"), 2)
        peaks[name] = measure.peak(freq, mag)[0]
    selections = []
    for mode, response in (("normal", "normal_pin"), ("test", "test_pad")):
        (centre,) = need(values, f"f0_{mode}")
        if not abs(centre / peaks[response] - 1) <= TONE_ON_PEAK:
            raise measure.MeasureError(f"{mode} mode: tones at {centre:.6g} Hz, off the peak at {peaks[response]:.6g} Hz")
        emit(f"f0_{mode}_hz", centre)
        time, current, source = measure.read_columns(os.path.join(folder, f"{mode}.txt"), 3)
        tones, span = (centre / 10, centre, 10 * centre), 20 / centre
        inputs = measure.tone_amplitudes(time, source, tones, span)
        if not min(inputs) > 0 or max(inputs) / min(inputs) - 1 > EQUAL_TONES:
            raise measure.MeasureError(f"{mode} mode: the input tones are not equal ("
                                       + ", ".join(f"{1e9 * value:.4g}" for value in inputs) + " nA)")
        low, middle, high = measure.tone_amplitudes(time, current, tones, span)
        if not min(low, middle, high) > 0:
            raise measure.MeasureError(f"{mode} mode: a tone is missing from the output")
        sides = {"low": 20 * math.log10(middle / low), "high": 20 * math.log10(middle / high)}
        for side, select in sides.items():
            emit(f"select_{side}_{mode}_db", select)
        emit(f"select_{mode}_db", min(sides.values()))
        selections.append(min(sides.values()))
    emit("select_db", min(selections))
    emit("f0_pad_pin_pct", measure.error_pct(peaks["test_pad"], peaks["test_pin"]))


def tracking(folder):
    """f0 at the 8 kHz setting over f0 at the 1 kHz setting, against the ratio of their nominal f0.

    The nominal ratio comes from the bias pin's current that each setting's
    operating point carried, so it follows the settings that the deck made.
    """
    values = operating_point(folder)
    emit("iout_rest_8k_na", checked_rest(values, "iout_rest_8k_na", "the 8 kHz setting's operating point"))
    found, nominal = {}, {}
    for setting in ("1k", "8k"):
        bias, temp = need(values, f"ibias_{setting}", f"temp_{setting}")
        freq, mag = measure.read_columns(os.path.join(folder, f"response_{setting}.txt"), 2)
        found[setting] = measure.peak(freq, mag)[0]
        nominal[setting] = measure.nominal_f0(bias, temp)
        emit(f"f0_{setting}_hz", found[setting])
    if not nominal["8k"] > nominal["1k"]:
        raise measure.MeasureError("the 8 kHz setting's bias current is not above the 1 kHz setting's")
    ratio, expected = found["8k"] / found["1k"], nominal["8k"] / nominal["1k"]
    emit("ratio", ratio)
    emit("nominal_ratio", expected)
    emit("ratio_err_pct", measure.error_pct(ratio, expected))


def stab(folder):
    margins = []
    names = sorted(name[:-6] for name in os.listdir(folder) if name.endswith("-v.txt"))
    if not names:
        raise measure.MeasureError("no loop data")
    for name in names:
        freq, real_v, imag_v = measure.read_columns(os.path.join(folder, f"{name}-v.txt"), 3)
        freq_i, real_i, imag_i = measure.read_columns(os.path.join(folder, f"{name}-i.txt"), 3)
        if not np.array_equal(freq, freq_i):
            raise measure.MeasureError(f"{name}: the two runs have different sweeps")
        gain = measure.loop_gain(real_v + 1j * imag_v, real_i + 1j * imag_i)
        margin = measure.phase_margin(freq, gain)
        emit(f"pm_{name.replace('-', '_')}_deg", margin)
        margins.append(margin)
    emit("pm_deg", min(margins))


def well_margin(columns):
    """The well bias less the highest pocket (vp, z1, z2, n1, n2), against time."""
    well, *pockets = columns
    return well - np.max(np.vstack(pockets), axis=0)


def startup(folder):
    worst = []
    for setting in ("1k", "8k"):
        time, current, *wells = measure.read_columns(os.path.join(folder, f"power_{setting}.txt"), 8)
        settle = 1e3 * measure.settle_time(time, current, I_DC, 0.1, or_end=True)
        emit(f"settle_{setting}_ms", settle)
        worst.append(settle)
        margin = well_margin(wells)
        if not margin[-1] > 0:
            raise measure.MeasureError(f"the well bias ends {-margin[-1]:.3g} V below a pocket at the {setting} setting")
        emit(f"well_margin_{setting}_v", margin[-1])
        emit(f"well_above_{setting}_ms", 1e3 * time[np.nonzero(margin <= 0)[0][-1] + 1] if np.any(margin <= 0) else 0.0)
    emit("settle_ms", max(worst))


def settled_before(time, pin, start, event):
    """Fail unless the pin sits within 10% of I_DC before the event starts."""
    before = time < start
    try:
        measure.settle_time(time[before], pin[before], I_DC, 0.1)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"not in normal operation before {event}: {error}") from None


def recovery_ms(time, pin, start, stop, event):
    """Time from start until the pin stays within 10% of I_DC, in ms, over the record up to stop."""
    window = (time >= start) & (time < stop)
    try:
        return 1e3 * (measure.settle_time(time[window], pin[window], I_DC, 0.1) - start)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"no recovery after {event}: {error}") from None


def absent(folder):
    operating_point(folder)
    time, pin, supply, bias, reference, *wells = measure.read_columns(os.path.join(folder, "absent.txt"), 11)
    windows = {"ibias": measure.absent_window(time, bias), "idc": measure.absent_window(time, reference)}
    if not windows["ibias"][1] < windows["idc"][0]:
        raise measure.MeasureError("ibias must return before idc goes absent")
    settled_before(time, pin, windows["ibias"][0], "ibias goes absent")

    # SUPPLY WHILE ABSENT
    supplies = []
    for name, (start, stop) in windows.items():
        level = 1e6 * measure.mean_over(time, supply, (start + stop) / 2, stop)
        emit(f"idd_{name}_absent_ua", level)
        supplies.append(level)
    emit("idd_ua", max(supplies))

    # RECOVERY
    recoveries = []
    ends = {"ibias": windows["idc"][0], "idc": math.inf}
    for name, (_, back) in windows.items():
        recovery = recovery_ms(time, pin, back, ends[name], f"{name} returns")
        emit(f"recovery_{name}_ms", recovery)
        recoveries.append(recovery)
    emit("recovery_ms", max(recoveries))
    emit("well_margin_v", float(np.min(well_margin(wells))))


def overload(folder):
    values = operating_point(folder)
    checked_rest(values, "iout_rest_8k_na", "the 8 kHz setting's operating point")
    recoveries = []
    for setting in ("1k", "8k"):
        time, pin, sensor = measure.read_columns(os.path.join(folder, f"overload_{setting}.txt"), 3)
        start, end = measure.overload_window(time, np.abs(sensor))
        settled_before(time, pin, start, f"the overload at the {setting} setting")
        recovery = recovery_ms(time, pin, end, math.inf, f"the overload at the {setting} setting")
        emit(f"recovery_{setting}_ms", recovery)
        recoveries.append(recovery)
    emit("recovery_ms", max(recoveries))


def psrr(folder):
    """The pin's own current per volt of supply ripple at f0, and its sensitivity to ripple currents.

    f0 is the peak of the response to the sensor at each setting. The ripple
    on both supplies together is the row's figure, the channel's vdd alone and
    the next stage's supply alone two more, in nA/V. The ripple currents at iin, ibias and idc are read as
    A/A.
    """
    operating_point_of(folder, ("1k", "8k"))
    worst = []
    for setting in ("1k", "8k"):
        responses = {}
        for name in ("supplies", "vdd", "load", "isen", "iripple_bias", "iripple_dc"):
            freq, real, imag = measure.read_columns(os.path.join(folder, f"{name}-{setting}.txt"), 3)
            responses[name] = (freq, real + 1j * imag)
        freq, sensor = responses["isen"]
        centre, gain = measure.peak(freq, np.abs(sensor))
        emit(f"f0_{setting}_hz", centre)
        for name, figure, scale in (("supplies", "na_per_v", 1e9), ("vdd", "vdd_na_per_v", 1e9),
                                    ("load", "load_na_per_v", 1e9),
                                    ("isen", "iin_gain", 1.0), ("iripple_bias", "ibias_gain", 1.0),
                                    ("iripple_dc", "idc_gain", 1.0)):
            sweep, response = responses[name]
            if sweep.shape != freq.shape or not np.allclose(sweep, freq, rtol=1e-6, atol=0):
                raise measure.MeasureError(f"{name}-{setting}: a sweep of its own")
            level = scale * abs(measure.complex_at(sweep, response, centre))
            emit(f"{figure}_{setting}", level)
            if name == "supplies":
                worst.append(level)
    emit("na_per_v", max(worst))


def operating_point_of(folder, settings):
    """op.txt of a bench with one operating point a setting, each pin rest checked."""
    values = read_scalars(os.path.join(folder, "op.txt"))
    for setting in settings:
        name = f"iout_rest_{setting}_na"
        emit(name, checked_rest(values, name, f"the {setting} setting's operating point"))
    return values


def noise(folder):
    """Pin noise over the octave around f0, input-referred density at f0, and the range to the I_DC/2 tone.

    An estimate from .noise. The response is the ratio of the output to the
    input-referred spectrum, and f0 is its peak.
    """
    operating_point_of(folder, ("1k", "8k"))
    for setting in ("1k", "8k"):
        freq, output, referred = measure.read_columns(os.path.join(folder, f"noise-{setting}.txt"), 3)
        if np.any(referred <= 0):
            raise measure.MeasureError(f"noise-{setting}: input-referred spectrum not positive")
        centre, gain = measure.peak(freq, output / referred)
        band = measure.band_power(freq, output ** 2, centre / math.sqrt(2), centre * math.sqrt(2))
        octave = math.sqrt(band)
        tone = gain * I_DC / 2 / math.sqrt(2)
        emit(f"f0_{setting}_hz", centre)
        emit(f"octave_pa_{setting}", 1e12 * octave)
        emit(f"input_pa_rthz_{setting}", 1e12 * measure.magnitude_at(freq, referred, centre))
        emit(f"dr_db_{setting}", 20 * math.log10(tone / octave))


def insw(folder):
    """Tester current that reaches the core input in normal mode, and each source's share in its own mode.

    The sensor's own current is what its source puts into iin, I_DC less the
    current in its 100 GOhm at v(iin). The rest of the current at the core
    input came through the tester's switches or the junctions on iin and in,
    and its magnitude is the figure, since either sign is an error of the
    input. The decode must sit at the rails in both modes.
    """
    values = read_scalars(os.path.join(folder, "op.txt"))
    supply, normal, test = need(values, "vdd", "tb_normal", "tb_test")
    if not (normal > 0.9 * supply and test < 0.1 * supply):
        raise measure.MeasureError(f"tb at {normal:.3g} V in normal mode and {test:.3g} V in test mode, not at the rails")
    excess, sensor, tester, offset = need(values, "excess_normal", "sensor_share", "tester_share", "park_offset")
    emit("tester_leak_pa", 1e12 * abs(excess))
    emit("excess_pa", 1e12 * excess)
    emit("sensor_frac", sensor)
    emit("tester_frac", tester)
    emit("park_offset_mv", 1e3 * offset)


BENCHES = {"ac": ac, "quiescent": quiescent, "thd": thd, "tgain": tgain, "idd": idd,
           "func": func, "tracking": tracking, "stab": stab, "startup": startup, "absent": absent,
           "overload": overload, "insw": insw, "psrr": psrr, "noise": noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m flonda_meas.post {" + ",".join(BENCHES) + "}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_dir())
    except (OSError, measure.MeasureError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
