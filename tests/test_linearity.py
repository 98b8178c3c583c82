import math

import numpy as np
import pytest

from bedra import linearity

CODES = 1024
IDEAL = np.arange(1, CODES) - 512.0  # transition levels 1 to 1023, LSB


def quantize(v, levels=IDEAL):
    """Code of each value for a transfer with the given transition levels."""
    return np.searchsorted(levels, v, side="right")


def slow_ramp(steps=64, margin=4):
    count = (512 + margin) * steps
    return (np.arange(-count, count) + 0.5) / steps


def coherent_sine(amplitude, samples=2**20, cycles=491521, offset=0.0):
    return offset + amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples + 0.1)


def with_width(code, width):
    """Ideal transitions except that `code` is `width` LSB wide; the codes above it move along."""
    levels = IDEAL.copy()
    levels[code:] += width - 1
    return levels


# IDEAL TRANSFER

def test_ideal_ramp_is_flat():
    result = linearity.dnl_inl(quantize(slow_ramp()))
    assert np.nanmax(np.abs(result.dnl)) == 0
    assert np.nanmax(np.abs(result.inl)) == 0
    assert result.missing.size == 0
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[CODES - 1]) and np.isnan(result.inl[0])


def test_ideal_sine_density_is_flat():
    result = linearity.sine_dnl_inl(quantize(coherent_sine(1.02 * 512, offset=0.3)))
    assert np.nanmax(np.abs(result.dnl)) < 0.02
    assert np.nanmax(np.abs(result.inl)) < 0.02
    assert result.missing.size == 0


# KNOWN DNL

@pytest.mark.parametrize("width", [1.5, 0.4])
def test_one_wide_or_narrow_code_from_transitions(width):
    # Every other code loses (width - 1) / 1022 of an LSB to the mean code width.
    result = linearity.from_transitions(with_width(300, width))
    lsb = 1 + (width - 1) / 1022
    assert result.dnl[300] == pytest.approx(width / lsb - 1, abs=1e-9)
    assert result.dnl[300] == pytest.approx(width - 1, abs=0.002)
    others = np.delete(result.dnl[1:-1], 299)
    assert np.allclose(others, 1 / lsb - 1, atol=1e-9)
    assert result.worst_dnl == pytest.approx(width - 1, abs=0.002)


@pytest.mark.parametrize("width", [1.5, 0.4])
def test_one_wide_or_narrow_code_from_a_ramp(width):
    result = linearity.dnl_inl(quantize(slow_ramp(), with_width(700, width)))
    assert result.dnl[700] == pytest.approx(width - 1, abs=0.02)
    assert np.abs(np.delete(result.dnl[1:-1], 699)).max() < 0.02


@pytest.mark.parametrize("width", [1.5, 0.4])
def test_one_wide_or_narrow_code_from_a_sine(width):
    levels = with_width(450, width)
    result = linearity.sine_dnl_inl(quantize(coherent_sine(1.02 * 512), levels))
    assert result.dnl[450] == pytest.approx(width - 1, abs=0.01)
    assert np.abs(np.delete(result.dnl[1:-1], 449)).max() < 0.01


# WORST VALUES

@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5),
                                              ([np.nan, 0.2, -0.1], 0.2)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert linearity.worst(values) == expected


@pytest.mark.parametrize("first, second", [(1.6, 0.6), (0.6, 1.6), (0.4, 1.3), (1.3, 0.4)])
def test_worst_code_in_either_order(first, second):
    # A wide code of +0.6 and a narrow one of -0.4 LSB, or +0.3 and -0.6, at codes 200 and 800 in both orders.
    levels = IDEAL.copy()
    levels[200:] += first - 1
    levels[800:] += second - 1
    result = linearity.from_transitions(levels)
    expected = max(first - 1, second - 1, key=abs)
    assert result.worst_dnl == pytest.approx(expected, abs=0.002)


def test_no_worst_of_nothing():
    with pytest.raises(linearity.LinearityError):
        linearity.worst([np.nan, np.nan])


# KNOWN INL

@pytest.mark.parametrize("bow", [2.0, -2.0])
def test_inl_bow(bow):
    # The transfer adds bow * (1 - (v / 512)^2) LSB to the input, so the mid-scale transitions come bow LSB early:
    # end-point INL of -bow at code 512 and zero at both ends.
    v = slow_ramp()
    codes = quantize(v + bow * (1 - (v / 512) ** 2))
    result = linearity.dnl_inl(codes)
    assert result.inl[512] == pytest.approx(-bow, abs=0.05)
    assert result.inl[1] == 0 and result.inl[CODES - 1] == pytest.approx(0, abs=1e-9)
    assert result.worst_inl == pytest.approx(-bow, abs=0.05)
    assert np.nanmax(np.abs(result.dnl)) < 0.05


def test_inl_bow_from_a_sine():
    v = coherent_sine(1.02 * 512)
    result = linearity.sine_dnl_inl(quantize(v + 2.0 * (1 - (v / 512) ** 2)))
    assert result.inl[512] == pytest.approx(-2.0, abs=0.05)


# MISSING CODES

def test_a_missing_code_is_counted_once():
    result = linearity.dnl_inl(quantize(slow_ramp(), with_width(500, 0.0)))
    assert list(result.missing) == [500]
    assert result.dnl[500] == pytest.approx(-1, abs=0.01)
    assert not result.within(0.8)


def test_two_missing_codes():
    levels = with_width(500, 0.0)
    levels[600:] -= 1
    assert list(linearity.from_transitions(levels).missing) == [500, 600]


def test_end_codes_are_never_missing():
    # Codes 0 and 1023 are the end bins: a ramp that just reaches them is whole.
    result = linearity.dnl_inl(quantize(np.linspace(-511.2, 511.2, 100000)))
    assert result.missing.size == 0


def test_within_limit():
    assert linearity.from_transitions(with_width(300, 1.79)).within(0.8)
    assert not linearity.from_transitions(with_width(300, 1.81)).within(0.8)
    assert not linearity.from_transitions(with_width(300, 0.19)).within(0.8)


# GARBLED INPUT

@pytest.mark.parametrize("codes", [
    [],
    np.zeros((4, 256), dtype=int),
    [0, 512, 1023, 511.5],
    [0, 512, 1023, float("nan")],
    [0, 512, 1024],
    [-1, 512, 1023],
    ["0", "512", "1023"],
    [True, False],
    [0, 1, 2, 1022],
    [1, 2, 1023],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(codes)
    with pytest.raises(linearity.LinearityError):
        linearity.sine_dnl_inl(codes)


@pytest.mark.parametrize("levels", [IDEAL[:-1], np.r_[IDEAL[:-1], np.nan], IDEAL[::-1], np.zeros(CODES - 1)])
def test_garbled_transitions_fail(levels):
    with pytest.raises(linearity.LinearityError):
        linearity.from_transitions(levels)
