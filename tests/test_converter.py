import math

import numpy as np
import pytest

from bedra import converter


def waveform(values_per_cycle, steps=20):
    """Piecewise-constant samples, `steps` a cycle, one value a cycle."""
    time = np.arange(len(values_per_cycle) * steps) * converter.PERIOD / steps
    return time, np.repeat(np.asarray(values_per_cycle, dtype=float), steps)


# CODES

def test_codes_read_the_bits_in_order():
    wanted = [0, 1, 2, 512, 1023, 37]
    time = None
    waves = {}
    for bit in range(10):
        time, waves[f"dout{bit}"] = waveform([1.2 * ((code >> bit) & 1) for code in wanted])
    assert list(converter.codes(time, waves, 1.2)[: len(wanted)]) == wanted


def test_a_bit_between_levels_fails():
    time, low = waveform([0.0] * converter.TOTAL)
    waves = {f"dout{bit}": low for bit in range(10)}
    waves["dout4"] = low + 0.6
    with pytest.raises(converter.BenchError):
        converter.codes(time, waves, 1.2)


# START-UP

def common_mode(settled_from, cycles):
    """Output common mode of one stage: 50 mV off until a cycle, then at 0.55 V."""
    return [0.6 if cycle < settled_from else 0.55 for cycle in range(cycles)]


@pytest.mark.parametrize("late", [3, 6])
def test_startup_is_the_latest_stage(late):
    early = 9 - late
    waves = {}
    for stage in range(1, converter.STAGES + 1):
        settled = {3: late, 6: early}.get(stage, 1)
        time, waves[f"r{stage}p"] = waveform(common_mode(settled, converter.TOTAL))
        waves[f"r{stage}n"] = waves[f"r{stage}p"]
    assert converter.startup(time, waves) == max(late, early)


# LATENCY

@pytest.mark.parametrize("cycles", [0, 6, 7, 40])
def test_latency_of_a_delayed_record(cycles):
    delay = 1.3e-9
    frequency = converter.CYCLES / converter.POINTS / converter.PERIOD
    taken = (converter.PREROLL + np.arange(converter.POINTS) - cycles) * converter.PERIOD + delay
    record = np.round(512 + 480 * np.sin(2 * math.pi * frequency * taken)).astype(int)
    found, residue = converter.latency(record, delay)
    assert found == cycles
    assert abs(residue) < 0.5e-9


def test_an_inverted_record_is_not_on_time():
    delay = 1.3e-9
    frequency = converter.CYCLES / converter.POINTS / converter.PERIOD
    taken = (converter.PREROLL + np.arange(converter.POINTS) - 6) * converter.PERIOD + delay
    record = np.round(512 - 480 * np.sin(2 * math.pi * frequency * taken)).astype(int)
    found, residue = converter.latency(record, delay)
    assert found != 6 or abs(residue) > 10e-9


# WAVEFORM FILE

def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(converter.BenchError):
        converter.read_waves(tmp_path / "waves.txt", ["a"])


@pytest.mark.parametrize("text", ["0 1 0 2\n1e-9 1 1e-9 x\n", "0 1 0\n", ""])
def test_garbled_waveforms_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(converter.BenchError):
        converter.read_waves(path, ["a", "b"])


def test_a_run_that_stops_early_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-6 1 1e-6 2\n")
    with pytest.raises(converter.BenchError):
        converter.read_waves(path, ["a", "b"])
