import math

import numpy as np
import pytest

from bedra import spectrum

POINTS = 32
CYCLES = 15


def tone(amplitude, cycles=CYCLES, phase=0.0, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * math.pi * cycles * n / points + phase)


def codes(values):
    return np.round(values).astype(int)


# KNOWN SNDR

def test_a_spur_sets_the_sndr():
    record = 512 + tone(480.0) + tone(4.8, cycles=7)
    assert spectrum.sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_a_spur_in_the_nyquist_bin_counts_at_its_power():
    record = 512 + tone(480.0) + 4.8 * np.cos(math.pi * np.arange(POINTS))
    assert spectrum.sndr_db(record, CYCLES) == pytest.approx(10 * math.log10(480.0**2 / 2 / 4.8**2), abs=0.01)


def test_a_larger_spur_lowers_the_sndr():
    small = spectrum.sndr_db(512 + tone(480.0) + tone(2.4, cycles=5), CYCLES)
    large = spectrum.sndr_db(512 + tone(480.0) + tone(4.8, cycles=5), CYCLES)
    assert small - large == pytest.approx(6.02, abs=0.01)


def test_offset_is_not_noise():
    assert spectrum.sndr_db(300 + tone(200.0) + tone(2.0, cycles=3), CYCLES) == pytest.approx(40.0, abs=0.01)


def test_ideal_ten_bit_sine():
    # A 10-bit quantizer on a -0.5 dBFS tone: 6.02 * 10 + 1.76 - 0.5 dB, within the spread of a 32-point record.
    record = codes(511.5 + 511.5 * 10 ** (-0.5 / 20) * np.sin(2 * math.pi * CYCLES * np.arange(POINTS) / POINTS + 0.3))
    assert 58.5 < spectrum.sndr_db(record, CYCLES) < 64.5
    assert 9.4 < spectrum.enob(spectrum.sndr_db(record, CYCLES)) < 10.4


def test_enob():
    assert spectrum.enob(49.92) == pytest.approx(8.0, abs=0.001)
    assert spectrum.enob(1.76) == 0


# RECORD START

def test_garbled_first_samples_fail_the_limit():
    record = codes(512 + 483 * np.sin(2 * math.pi * CYCLES * np.arange(POINTS) / POINTS))
    assert spectrum.enob(spectrum.sndr_db(record, CYCLES)) > 9
    record[:3] = [1023, 0, 700]
    assert spectrum.enob(spectrum.sndr_db(record, CYCLES)) < 8


# INPUT FILES

def test_record_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# cycle code\n27 512\n28 1000\n29 3\n")
    first, values = spectrum.read_codes(path, 3)
    assert first == 27 and list(values) == [512, 1000, 3]


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["27 512\n28 5x2\n", "27 512\n28\n", "27 512\n29 512\n", "27 512\n28 1024\n", "27 -1\n", "", "27 512 3\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(spectrum.RecordError):
        spectrum.read_codes(path)


def test_short_record_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{27 + n} 512\n" for n in range(63)))
    with pytest.raises(spectrum.RecordError):
        spectrum.read_codes(path, POINTS)
