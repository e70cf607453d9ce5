import math

import numpy as np

FULL_SCALE_CODES = 224
MID_CODE = 227.5
CYCLES = 64
GAIN = 0.5


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: expected a list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: holds a missing or non-finite value")
    return array


def _pairs(inputs, codes):
    inputs, codes = _finite(inputs, "inputs"), _finite(codes, "codes")
    if inputs.size != codes.size:
        raise ValueError(f"{inputs.size} inputs against {codes.size} codes")
    if inputs.size < 3:
        raise ValueError("a line needs at least three points")
    if np.ptp(inputs) == 0:
        raise ValueError("the inputs are all equal")
    return inputs, codes


def ideal_code(u, vref=1.0):
    return MID_CODE + FULL_SCALE_CODES * np.asarray(u, dtype=float) / vref


def abs_error_codes(inputs, codes, vref=1.0):
    inputs, codes = _pairs(inputs, codes)
    return float(np.max(np.abs(codes - ideal_code(inputs, vref))))


def line_error_codes(inputs, codes):
    inputs, codes = _pairs(inputs, codes)
    slope, intercept = np.polyfit(inputs, codes, 1)
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


def gain_and_offset(inputs, codes, vref=1.0):
    """Gain error (%) from the best-fit slope against 224 codes per Vref, and the fit's offset at
    u = 0 against 227.5, in codes."""
    inputs, codes = _pairs(inputs, codes)
    slope, intercept = np.polyfit(inputs, codes, 1)
    return float(100 * (slope * vref / FULL_SCALE_CODES - 1)), float(intercept - MID_CODE)


# OFFSET READING
# CODE already counts k[65], the quantized y[64], so it is taken out before the residue is added.

def input_from_conversion(code, k65, y64, vref=1.0, gain=GAIN):
    for name, value in (("code", code), ("k65", k65), ("y64", y64), ("gain", gain)):
        if value is None or not math.isfinite(float(value)):
            raise ValueError(f"{name} is missing")
    if not 0 <= k65 <= 7 or k65 != int(k65):
        raise ValueError(f"k65 = {k65} is no decision of a seven-comparator flash")
    if not k65 <= code <= 455:
        raise ValueError(f"code = {code} lies outside 0 to 455")
    if not 0.25 < gain < 1.0:
        raise ValueError(f"integrator gain {gain} is far from 0.5")
    s64 = code - k65
    return vref * (s64 - FULL_SCALE_CODES) / FULL_SCALE_CODES + y64 / (CYCLES * gain)


def offset_mv(code, k65, y64, vref=1.0):
    return 1e3 * input_from_conversion(code, k65, y64, vref)


# DC READINGS FROM CODE PLUS RESIDUE
# Each DC point is read to a few hundredths of an LSB, so the line is fitted to readings in volts.

def readings_line(inputs, readings):
    """Gain error (%), offset (mV) and worst distance from the best-fit line (mV) of DC readings."""
    inputs, readings = _pairs(inputs, readings)
    slope, intercept = np.polyfit(inputs, readings, 1)
    line_error = np.max(np.abs(readings - (slope * inputs + intercept)))
    return float(100 * (slope - 1)), float(1e3 * intercept), float(1e3 * line_error)


# SNDR

def sndr_db(samples, signal_bin, leak=0):
    """Coherent FFT: the tone sits exactly on signal_bin, so no window is needed; DC is left out."""
    samples = _finite(samples, "samples")
    if samples.size < 16:
        raise ValueError("too few samples for a spectrum")
    half = samples.size // 2
    if not 0 < signal_bin < half:
        raise ValueError(f"signal bin {signal_bin} outside 1 to {half - 1}")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    if samples.size % 2 == 0:
        power[-1] /= 2
    band = slice(signal_bin - leak, signal_bin + leak + 1)
    signal = power[band].sum()
    rest = power.sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


# SETTLING

def settling_error(times, values, at, final=None):
    """Error at time `at` against the final value (the last sample unless given)."""
    times, values = _finite(times, "times"), _finite(values, "values")
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"time {at} lies outside the record")
    final = values[-1] if final is None else final
    return float(np.interp(at, times, values) - final)


def settling_time(times, values, tolerance, start=None, final=None):
    """Time from `start` until the record last leaves the band final +- tolerance."""
    times, values = _finite(times, "times"), _finite(values, "values")
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    start = times[0] if start is None else start
    final = values[-1] if final is None else final
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # Settled only at the last sample is no settling that the record shows.
    if last >= times.size - 2:
        raise ValueError("the record never settles within the band")
    return float(times[last + 1] - start)


# OFFSET SPREAD

def worst_signed(values):
    """The value of largest magnitude, with its sign; the first one wins a tie."""
    values = _finite(values, "values")
    return float(values[np.argmax(np.abs(values))])


def mean_and_sigma(values):
    """Mean and sample standard deviation (n - 1) of a set of seeds."""
    values = _finite(values, "values")
    if values.size < 2:
        raise ValueError("a spread needs at least two values")
    return float(values.mean()), float(values.std(ddof=1))
