import numpy as np
import pytest

from binnacle import linearity


def quantized(inputs, widths):
    """Codes of a converter whose code k spans widths[k] volts, starting at -1 V."""
    edges = -1.0 + np.cumsum(widths)
    return np.searchsorted(edges, inputs, side="right")


def test_uniform_quantizer_has_no_dnl_or_inl():
    inputs = np.linspace(-1.0, 0.0, 4001)
    steps, dnl, inl, lsb = linearity.inl_dnl(inputs, quantized(inputs, [0.05] * 20))
    assert np.max(np.abs(dnl)) < 0.01 and np.max(np.abs(inl)) < 0.01
    assert lsb == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("wide", [4, 12])
def test_one_wide_code_shows_in_dnl_and_inl(wide):
    widths = [0.05] * 20
    widths[wide], widths[wide + 1] = 0.075, 0.025
    inputs = np.linspace(-1.0, 0.0, 8001)
    steps, dnl, inl, lsb = linearity.inl_dnl(inputs, quantized(inputs, widths))
    assert dnl[list(steps).index(wide)] == pytest.approx(0.5, abs=0.02)
    assert dnl[list(steps).index(wide + 1)] == pytest.approx(-0.5, abs=0.02)
    assert np.max(np.abs(inl)) == pytest.approx(0.5, abs=0.05)


def test_falling_ramp_fails():
    with pytest.raises(ValueError):
        linearity.transitions([0.0, -0.1, -0.2, -0.3], [3, 2, 1, 0])


def test_offset_of_a_shifted_ideal_line():
    inputs = np.linspace(-0.1, 0.1, 201)
    codes = 227.5 + 224 * (inputs + 0.002)
    assert linearity.offset_mv(inputs, codes) == pytest.approx(2.0)
    assert linearity.offset_mv(inputs, 227.5 + 224 * (inputs - 0.002)) == pytest.approx(-2.0)
