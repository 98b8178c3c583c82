import math

import numpy as np
import pytest

from bedra import converter


def waveform(values_per_cycle, steps=100):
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


def stages_with(common_modes):
    """Waveforms for every stage, each with its own common mode a cycle and no differential signal."""
    waves = {}
    for stage in range(1, converter.STAGES + 1):
        time, waves[f"r{stage}p"] = waveform(common_modes(stage))
        waves[f"r{stage}n"] = waves[f"r{stage}p"]
    return time, waves


def test_a_settled_record_passes():
    def common_modes(stage):
        wobble = [0.553 if cycle % 2 else 0.547 for cycle in range(converter.TOTAL)]
        return [0.40] * 4 + wobble[4:] if stage == 2 else wobble
    assert converter.startup(*stages_with(common_modes)) == 4


def test_a_slow_drift_does_not_settle():
    # Stage 5 drifts by half a millivolt a cycle to the end of the run.
    def common_modes(stage):
        return [0.55 + 0.5e-3 * cycle if stage == 5 else 0.55 for cycle in range(converter.TOTAL)]
    assert converter.startup(*stages_with(common_modes)) > 20


def test_a_common_mode_that_swings_beyond_the_band_does_not_settle():
    def common_modes(stage):
        return [0.53 if cycle % 2 else 0.57 for cycle in range(converter.TOTAL)]
    assert converter.startup(*stages_with(common_modes)) >= converter.TOTAL - 1


def test_output_common_mode_is_read_over_the_record_only():
    def common_modes(stage):
        before = [0.70] * converter.PREROLL
        record = [0.55 + 0.004 * stage if cycle == 7 else 0.55 for cycle in range(converter.POINTS)]
        return before + record
    errors = converter.common_mode_errors(*stages_with(common_modes))
    assert errors == pytest.approx([0.004 * stage for stage in range(1, converter.STAGES + 1)])


# LATENCY

def pipeline(cycles, amplitude=0.57, seed=None):
    """Stage-1 residues and the codes that an ideal converter reads out `cycles` later."""
    vref = converter.VREF
    frequency = converter.CYCLES / converter.POINTS / converter.PERIOD
    inputs = amplitude * np.sin(2 * math.pi * frequency * np.arange(converter.TOTAL) * converter.PERIOD + 0.2)
    decisions = np.where(inputs > vref / 4, 2, np.where(inputs < -vref / 4, 0, 1))
    residues = 2 * inputs - (decisions - 1) * vref
    if seed is not None:
        residues = np.random.default_rng(seed).uniform(-vref, vref, converter.TOTAL)
    codes = np.zeros(converter.TOTAL, dtype=int)
    codes[cycles:] = np.round(inputs[:converter.TOTAL - cycles] * 1024 / (2 * vref) + 511.5).astype(int)
    time, positive = waveform(0.55 + residues / 2)
    waves = {"r1p": positive, "r1n": waveform(0.55 - residues / 2)[1]}
    return time, waves, codes


@pytest.mark.parametrize("cycles", [6, 4, 9, 0])
def test_latency_of_a_delayed_record(cycles):
    time, waves, codes = pipeline(cycles)
    found, remainder = converter.latency(time, waves, codes)
    assert found == cycles
    assert remainder < 2e-3


def test_residues_that_fit_no_latency_fail():
    time, waves, codes = pipeline(6, seed=1)
    with pytest.raises(converter.BenchError):
        converter.latency(time, waves, codes)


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
