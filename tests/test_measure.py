import math

import numpy as np
import pytest

from binnacle import bench, loop, measure


# LINE AND ABSOLUTE ERROR

def test_ideal_codes_have_no_error():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    codes = measure.ideal_code(inputs)
    assert measure.abs_error_codes(inputs, codes) == pytest.approx(0.0, abs=1e-9)
    assert measure.line_error_codes(inputs, codes) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_is_absolute_error_but_not_line_error():
    inputs = np.array([-0.9, -0.45, 0.0, 0.45, 0.9])
    codes = 227.5 + 2 * 224 * inputs
    assert measure.abs_error_codes(inputs, codes) == pytest.approx(224 * 0.9)
    assert measure.line_error_codes(inputs, codes) == pytest.approx(0.0, abs=1e-9)


def test_offset_of_three_codes_reads_three():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    codes = measure.ideal_code(inputs) - 3
    assert measure.abs_error_codes(inputs, codes) == pytest.approx(3.0)


def test_bow_of_known_size():
    # Codes bent by +4 at mid-scale only: the least-squares line through five points
    # lies 0.8 above the other four, so the worst residual is 4 - 0.8 = 3.2.
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    codes = measure.ideal_code(inputs) + np.array([0, 0, 4, 0, 0])
    assert measure.line_error_codes(inputs, codes) == pytest.approx(3.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    inputs = np.array([-0.9, -0.45, 0.0, 0.45, 0.9])[::order]
    bumps = np.array([1.0, 0.0, 0.0, 0.0, -6.0])[::order]
    codes = measure.ideal_code(inputs) + bumps
    assert measure.abs_error_codes(inputs, codes) == pytest.approx(6.0)


@pytest.mark.parametrize("codes", [[1, 2, math.nan, 4, 5], [1, 2, 3, 4], [], "abc"])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        measure.line_error_codes([-0.9, -0.45, 0.0, 0.45, 0.9], codes)


# OFFSET READING

@pytest.mark.parametrize("u", [1e-3, -1e-3])
@pytest.mark.parametrize("k65", [3, 4])
def test_offset_reading_is_exact_on_an_ideal_loop(u, k65):
    code, decisions, y64 = loop.convert(u, k65=k65)
    assert decisions[-1] == k65
    assert measure.offset_mv(code, k65, y64) == pytest.approx(1e3 * u, abs=1e-6)


def test_counting_k65_twice_would_be_off_by_more_than_two_millivolts():
    code, _, y64 = loop.convert(1e-3, k65=4)
    wrong = 1e3 * (1.0 * (code - 224) / 224 + y64 / 32)
    assert abs(wrong - 1.0) > 2.0


def test_offset_readings_in_both_orders_keep_their_sign():
    readings = [measure.offset_mv(*_pick(loop.convert(u))) for u in (1e-3, -1e-3, -1e-3, 1e-3)]
    assert readings == pytest.approx([1.0, -1.0, -1.0, 1.0], abs=1e-6)


def _pick(result):
    code, decisions, y64 = result
    return code, decisions[-1], y64


@pytest.mark.parametrize("k65, y64", [(4, None), (4, math.nan), (9, 0.01), (3.5, 0.01)])
def test_missing_or_garbled_residue_fails(k65, y64):
    with pytest.raises(ValueError):
        measure.offset_mv(228, k65, y64)


def test_chopping_cancels_a_constant_offset():
    code, decisions, y64 = loop.convert(0.0, offset=5e-3)
    assert abs(measure.offset_mv(code, decisions[-1], y64)) < 0.2


# SNDR

def test_sndr_of_a_known_noise_level():
    rng = np.random.default_rng(7)
    n, bin_ = 4096, 27
    amplitude, noise = 1.0, 1e-3
    samples = amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n) + rng.normal(0, noise, n)
    expected = 10 * math.log10(amplitude**2 / 2 / noise**2)
    assert measure.sndr_db(samples, bin_) == pytest.approx(expected, abs=0.3)


def test_sndr_halves_with_double_noise():
    rng = np.random.default_rng(3)
    n, bin_ = 4096, 27
    tone = np.sin(2 * np.pi * bin_ * np.arange(n) / n)
    noise = rng.normal(0, 1e-3, n)
    assert measure.sndr_db(tone + noise, bin_) - measure.sndr_db(tone + 2 * noise, bin_) == pytest.approx(6.02, abs=0.1)


def test_sndr_wrong_bin_is_low():
    n = 2048
    tone = np.sin(2 * np.pi * 27 * np.arange(n) / n)
    assert measure.sndr_db(tone, 26) < -100


def test_sndr_rejects_garbage():
    with pytest.raises(ValueError):
        measure.sndr_db([0.0, math.nan] * 20, 3)


# SETTLING

def test_settling_error_of_an_exponential():
    times = np.linspace(0, 1e-6, 10001)
    tau, step = 10e-9, -0.571
    values = step * (1 - np.exp(-times / tau))
    error = measure.settling_error(times, values, 90e-9, final=step)
    assert error == pytest.approx(-step * math.exp(-9), rel=1e-3)


def test_settling_time_of_an_exponential():
    times = np.linspace(0, 1e-6, 100001)
    tau, step = 10e-9, 0.5
    values = step * (1 - np.exp(-times / tau))
    assert measure.settling_time(times, values, 2e-3, final=step) == pytest.approx(tau * math.log(step / 2e-3), rel=1e-3)


def test_settling_time_sees_a_late_kick():
    times = np.linspace(0, 1e-6, 1001)
    values = np.zeros_like(times)
    values[600] = 0.01
    assert measure.settling_time(times, values, 2e-3) == pytest.approx(times[601])


def test_unsettled_record_fails():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.settling_time(times, times * 1e6, 1e-3)


# GAIN AND OFFSET FROM THE BEST-FIT LINE

def test_ideal_codes_have_no_gain_or_offset_error():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    gain_error, offset = measure.gain_and_offset(inputs, measure.ideal_code(inputs))
    assert gain_error == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, shift", [(1.02, 1.5), (0.98, -1.5)])
def test_known_gain_and_offset_read_back_with_their_signs(factor, shift):
    inputs = np.array([-0.9, -0.45, 0.0, 0.45, 0.9])
    codes = 227.5 + shift + factor * 224 * inputs
    gain_error, offset = measure.gain_and_offset(inputs, codes)
    assert gain_error == pytest.approx(100 * (factor - 1))
    assert offset == pytest.approx(shift)


def test_gain_against_a_two_volt_reference_halves_the_slope():
    inputs = np.array([-1.8, -0.9, 0.0, 0.9, 1.8])
    gain_error, _ = measure.gain_and_offset(inputs, 227.5 + 112 * inputs, vref=2.0)
    assert gain_error == pytest.approx(0.0, abs=1e-9)


def test_gain_and_offset_need_complete_codes():
    with pytest.raises(ValueError):
        measure.gain_and_offset([-0.9, 0.0, 0.9], [26, float("nan"), 429])
    with pytest.raises(ValueError):
        measure.gain_and_offset([-0.9, 0.0, 0.9], [26, 429])


# READINGS FROM CODE PLUS RESIDUE

INPUTS = np.array([-0.9, -0.45, 0.0, 0.45, 0.9])


def _readings(gain_factor, offset, gain=0.5, residue_scale=1.0):
    results = [loop.convert(gain_factor * u + offset, gain=gain) for u in INPUTS]
    return [measure.input_from_conversion(code, decisions[-1], residue_scale * y64, gain=gain)
            for code, decisions, y64 in results]


@pytest.mark.parametrize("gain_factor, offset", [(1.002, 0.3e-3), (0.997, -0.5e-3)])
def test_known_gain_error_and_offset_read_from_residues(gain_factor, offset):
    gain_error, offset_mv, line_mv = measure.readings_line(INPUTS, _readings(gain_factor, offset))
    assert gain_error == pytest.approx(100 * (gain_factor - 1), abs=1e-4)
    assert offset_mv == pytest.approx(1e3 * offset, abs=1e-4)
    assert line_mv == pytest.approx(0.0, abs=1e-4)


def test_readings_resolve_what_integer_codes_cannot():
    # A 0.1 % gain error leaves the five codes as they are, but not the readings.
    codes = [loop.convert(1.001 * u)[0] for u in INPUTS]
    assert codes == [loop.convert(u)[0] for u in INPUTS]
    gain_error, _, _ = measure.readings_line(INPUTS, _readings(1.001, 0.0))
    assert gain_error == pytest.approx(0.1, abs=1e-4)


def test_residue_scaled_by_two_is_seen():
    gain_error, offset_mv, line_mv = measure.readings_line(INPUTS, _readings(1.0, 0.0, residue_scale=2.0))
    assert abs(gain_error) > 1.0


def test_reading_uses_the_integrator_gain_given():
    code, decisions, y64 = loop.convert(0.2, gain=0.45)
    assert measure.input_from_conversion(code, decisions[-1], y64, gain=0.45) == pytest.approx(0.2, abs=1e-9)
    assert abs(measure.input_from_conversion(code, decisions[-1], y64) - 0.2) > 1e-4


@pytest.mark.parametrize("readings", [[0.1, -0.05, math.nan, 0.05, 0.1], [0.1, 0.2], None])
def test_missing_or_garbled_readings_fail(readings):
    with pytest.raises((ValueError, TypeError)):
        measure.readings_line(INPUTS, readings)


@pytest.mark.parametrize("gain", [None, math.nan, 0.05, 5.0])
def test_missing_or_garbled_gain_fails(gain):
    with pytest.raises(ValueError):
        measure.input_from_conversion(228, 4, 0.01, gain=gain)


# DC_TRANSFER'S RESIDUE FIGURES

def _runs(gain_factor, offset, gain=0.5):
    runs = []
    for u in INPUTS:
        code, decisions, y64 = loop.convert(gain_factor * u + offset, gain=gain)
        runs.append({"code": code, "k65": decisions[-1], "y64_mv": 1e3 * y64})
    return runs


def test_dc_transfer_figures_read_back_gain_and_offset():
    figures = bench.residue_figures(_runs(0.998, 0.2e-3, gain=0.49), 0.49)
    assert figures["residue_gain_error_pct"] == pytest.approx(-0.2, abs=1e-4)
    assert figures["residue_offset_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["reading_p090_mv"] == pytest.approx(1e3 * (0.998 * 0.9 + 0.2e-3), abs=1e-6)


def test_dc_transfer_figures_fail_without_a_residue():
    runs = _runs(1.0, 0.0)
    del runs[2]["y64_mv"]
    with pytest.raises(RuntimeError):
        bench.residue_figures(runs, 0.5)
