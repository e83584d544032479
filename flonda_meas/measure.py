"""Figures of merit computed from ngspice wrdata files."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE_NOMINAL = 1.3
CAP_NOMINAL = 10e-12


class MeasureError(ValueError):
    """Raised when the data cannot give the figure."""


# INPUT

def read_columns(path, count):
    """Read a wrdata file as float columns, checking that every line parses."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
            if len(values) != count:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {count}")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return data


def _checked(freq, mag):
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if freq.shape != mag.shape or freq.size < 3:
        raise MeasureError("frequency and magnitude differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency is not rising and positive")
    if np.any(mag <= 0) or not np.all(np.isfinite(mag)):
        raise MeasureError("magnitude is not positive and finite")
    return freq, mag


# FREQUENCY RESPONSE

def peak(freq, mag):
    """Peak frequency and magnitude, refined by a parabola in log-log."""
    freq, mag = _checked(freq, mag)
    index = int(np.argmax(mag))
    if index == 0 or index == freq.size - 1:
        raise MeasureError("peak at the edge of the sweep")
    x = np.log(freq[index - 1:index + 2])
    y = np.log(mag[index - 1:index + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return freq[index], mag[index]
    xp = -b / (2 * a)
    return float(math.exp(xp)), float(math.exp(a * xp * xp + b * xp + c))


def _crossing(freq, mag, level, start, step):
    index = start
    while 0 <= index + step < freq.size:
        here, there = mag[index], mag[index + step]
        if (here - level) * (there - level) <= 0 and here != there:
            fraction = (math.log(level) - math.log(here)) / (math.log(there) - math.log(here))
            lf = math.log(freq[index]) + fraction * (math.log(freq[index + step]) - math.log(freq[index]))
            return math.exp(lf)
        index += step
    raise MeasureError("response does not cross the level inside the sweep")


def band_edges(freq, mag):
    """Lower and upper -3 dB frequencies around the peak."""
    freq, mag = _checked(freq, mag)
    index = int(np.argmax(mag))
    level = mag[index] / math.sqrt(2)
    return _crossing(freq, mag, level, index, -1), _crossing(freq, mag, level, index, 1)


def quality(freq, mag):
    """Q as the peak frequency over the -3 dB bandwidth."""
    centre, _ = peak(freq, mag)
    low, high = band_edges(freq, mag)
    return centre / (high - low)


def magnitude_at(freq, mag, target):
    """Magnitude at one frequency, interpolated in log-log."""
    freq, mag = _checked(freq, mag)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target} Hz is outside the sweep")
    return float(np.exp(np.interp(math.log(target), np.log(freq), np.log(mag))))


def skirt_db(freq, mag, below=10):
    """Peak gain over the gain at the peak frequency divided by below, in dB."""
    centre, top = peak(freq, mag)
    return 20 * math.log10(top / magnitude_at(freq, mag, centre / below))


def complex_at(freq, response, target):
    """Complex response at one frequency: magnitude in log-log, phase linear in log f."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    freq, mag = _checked(freq, np.abs(response))
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target} Hz is outside the sweep")
    where = math.log(target)
    phase = np.interp(where, np.log(freq), np.unwrap(np.angle(response)))
    return complex(np.exp(np.interp(where, np.log(freq), np.log(mag))) * np.exp(1j * phase))


def loss_pct(freq, response, low=1.0):
    """The lossless section's loss from the response near DC against the peak, in percent.

    With the lossless integrator's loss eps, H(0) / H(peak) is about eps / Q,
    in phase with the peak for a loss and against it for a gain. The ratio
    carries the sign whatever the sign of the ammeter.
    """
    mag = np.abs(np.asarray(response, dtype=complex))
    centre, _ = peak(freq, mag)
    ratio = complex_at(freq, response, low) / complex_at(freq, response, centre)
    return 100.0 * quality(freq, mag) * ratio.real


def band_power(freq, density, low, high):
    """Integral of a power density over low to high, trapezoidal in linear f."""
    freq, density = _checked(freq, density)
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"{low} to {high} Hz is outside the sweep")
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(points, freq, density)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def selectivity_db(freq, mag, centre):
    """Gain at the centre over the gain at ten times the centre, in dB."""
    return 20 * math.log10(magnitude_at(freq, mag, centre) / magnitude_at(freq, mag, 10 * centre))


def nominal_f0(bias, temp_c):
    """The centre frequency I_bias / (2 pi n U_T C) with n = 1.3 and C = 10 pF."""
    if bias <= 0:
        raise MeasureError("bias current must be positive")
    thermal = BOLTZMANN * (temp_c + 273.15) / CHARGE
    return bias / (2 * math.pi * SLOPE_NOMINAL * thermal * CAP_NOMINAL)


def error_pct(value, reference):
    return 100.0 * (value / reference - 1.0)


# TIME DOMAIN

def uniform(time, signal, start, stop, count):
    """Resample a transient record on a uniform grid from start to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not rising")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window is outside the record")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, signal)


def thd_pct(time, signal, fundamental, periods=8, harmonics=10, points_per_period=256):
    """THD over the last whole periods of the record, harmonics 2 to the given order."""
    span = periods / fundamental
    stop = float(np.asarray(time)[-1])
    _, samples = uniform(time, signal, stop - span, stop, periods * points_per_period)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    first = spectrum[periods]
    if first <= 0:
        raise MeasureError("no fundamental")
    rest = [spectrum[periods * order] for order in range(2, harmonics + 1)]
    return 100.0 * math.sqrt(sum(value * value for value in rest)) / first


def tone_amplitudes(time, signal, frequencies, span, points=64):
    """Amplitude of each tone over the last span of the record.

    Each tone must run a whole number of periods in the span, so that none
    leaks into another's bin. The span is resampled with the given number of
    points a period of the highest tone.
    """
    periods = [span * frequency for frequency in frequencies]
    bins = [round(count) for count in periods]
    if not bins or any(count < 1 or abs(count - exact) > 1e-3 for count, exact in zip(bins, periods)):
        raise MeasureError("every tone must run a whole number of periods in the span")
    if len(set(bins)) != len(bins):
        raise MeasureError("two tones share a frequency")
    stop = float(np.asarray(time)[-1])
    _, samples = uniform(time, signal, stop - span, stop, points * max(bins))
    spectrum = np.fft.rfft(samples - samples.mean())
    return [2 * abs(spectrum[count]) / samples.size for count in bins]


def settle_time(time, signal, target, tolerance=0.1, or_end=False):
    """Time after which the signal stays within the tolerance of the target.

    The record must end inside the band, so a channel that settles in a
    wrong state fails instead of passing. With or_end, such a record gives
    its own end instead, a bound that fails every limit shorter than the
    record.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if target == 0:
        raise MeasureError("target must not be zero")
    outside = np.abs(signal - target) > tolerance * abs(target)
    if outside[-1] and or_end:
        return float(time[-1])
    if outside[-1]:
        raise MeasureError(f"record ends at {signal[-1]:.4g}, outside {tolerance:.0%} of {target:.4g}")
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1])


def _one_window(time, inside, what):
    """Start and end of the one span in which inside holds, wholly inside the record."""
    starts = np.nonzero(~inside[:-1] & inside[1:])[0]
    ends = np.nonzero(inside[:-1] & ~inside[1:])[0]
    if starts.size != 1 or ends.size != 1 or inside[0] or inside[-1]:
        raise MeasureError(f"expected one {what} window inside the record, found {starts.size} starts and {ends.size} ends")
    return float(time[starts[0] + 1]), float(time[ends[0] + 1])


def absent_window(time, source):
    """Start and end of the one span in which a source is below half its first value."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    if source[0] <= 0:
        raise MeasureError("source is not present at the start of the record")
    return _one_window(time, source < source[0] / 2, "absent")


def overload_window(time, source):
    """Start and end of the one span in which a source is above twice its first value."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    if source[0] <= 0:
        raise MeasureError("source is not present at the start of the record")
    return _one_window(time, source > 2 * source[0], "overload")


def mean_over(time, signal, start, stop):
    """Time average of a record between two instants."""
    grid, samples = uniform(time, signal, start, stop, 2000)
    return float(samples.mean())


# LOOP GAIN

def loop_gain(voltage_run, current_run):
    """Loop gain from a Tian probe's two runs.

    voltage_run is V(c) with 1 V in the probe source from a to c, and
    current_run is the probe current from a to c with 1 A injected into c.
    """
    v1 = np.asarray(voltage_run, dtype=complex)
    i2 = np.asarray(current_run, dtype=complex)
    voltage_gain = -(v1 - 1) / v1
    current_gain = -i2 / (i2 + 1)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the start of the sweep")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain does not reach one inside the sweep")
    index = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError("the loop is positive feedback at the start of the sweep")
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + crossing
