import copy
import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bedra import converter, linearity, model, spectrum

TYPICAL = Path(__file__).parent / "cases" / "model_params_typical.json"
VREF = 0.6
LSB = VREF / 512


def ideal_cell(units):
    return {"units": units, "unit_f": 1.25e-13, "unit_area_um2": 83.36, "gain": {"bottom": 2.0, "middle": 2.0, "top": 2.0},
            "tau_s": 0.0, "amplify_s": 4.0e-8, "ota_noise_v": 0.0}


def ideal_params():
    return {
        "corner": "tt", "temp_c": 27.0, "vdd": 1.2, "vref": VREF,
        "source": "ideal stages, written for the tests",
        "capacitor_sigma_pct_um": 0.0,
        "cells": {"mdac1": ideal_cell(4), "mdac2": ideal_cell(2), "mdac3": ideal_cell(1)},
        "stages": ["mdac1", "mdac2"] + ["mdac3"] * 6,
        "comparator": {"offset_v": 0.0, "sigma_v": 0.0, "cm_shift_v_per_v": 0.0},
        "input_network": {"amplitude_v": 0.5664, "frequency_hz": 4.6875e6, "coefficients": [1.0]},
    }


def ideal_quantizer(v):
    return np.clip(np.floor(v / LSB) + 512, 0, 1023).astype(int)


def with_stage1(case, **changes):
    case.stages[0] = dataclasses.replace(case.stages[0], **changes)
    return case


# IDEAL STAGES

def test_ideal_stages_are_the_ideal_quantizer():
    v = np.random.default_rng(3).uniform(-1.1 * VREF, 1.1 * VREF, 20000)
    assert np.array_equal(model.convert(v, model.Case(ideal_params())), ideal_quantizer(v))


def test_ideal_stages_give_zero_dnl():
    result = model.static_linearity(model.Case(ideal_params(), seed=7))
    assert np.nanmax(np.abs(result.dnl)) == 0
    assert np.nanmax(np.abs(result.inl)) == 0
    assert result.missing.size == 0


def test_ideal_stages_give_the_ideal_sndr():
    # 6.02 * 10 + 1.76 = 61.96 dB holds for noise of LSB^2/12 under a full-scale sine (512 LSB peak). With one
    # amplitude the figure swings by about +/-0.07 dB with where the peaks fall in the end codes (61.90 dB at exactly
    # 512 LSB, 62.03 dB at 511.6), so the noise is averaged over eight amplitudes an eighth of an LSB apart.
    case = model.Case(ideal_params())
    points, cycles = 65536, 30719
    noise = []
    for amplitude in (512 - np.arange(8) / 8) * LSB:
        sndr = spectrum.sndr_db(model.convert(model.sine(points, cycles, amplitude), case), cycles)
        assert sndr == pytest.approx(10 * math.log10(amplitude**2 / 2 / (LSB**2 / 12)), abs=0.1)
        noise.append(amplitude**2 / 2 / 10 ** (sndr / 10))
    assert 10 * math.log10(VREF**2 / 2 / np.mean(noise)) == pytest.approx(61.96, abs=0.05)


def test_ideal_stages_on_the_converter_tone():
    # -0.5 dBFS on 4096 points: 61.96 - 0.5 dB, within the end-code swing.
    assert model.tone_sndr(model.Case(ideal_params()), 4096, noise=False) == pytest.approx(61.46, abs=0.1)


def test_redundancy_absorbs_stage_comparator_offsets():
    case = model.Case(ideal_params())
    for stage, shift in zip(case.stages, (0.12, -0.12, 0.09, -0.05, 0.1, -0.1, 0.14, -0.14)):
        stage.levels += shift
    result = model.static_linearity(case)
    assert np.nanmax(np.abs(result.dnl)) == 0 and result.missing.size == 0


# STAGE-1 RATIO ERROR

@pytest.mark.parametrize("ratio_error", [0.003, -0.003])
def test_stage1_ratio_error_steps(ratio_error):
    # Cs = Cf (1 + d) on both sides: vout = (2 + d) vin - (1 + d) D Vref. Where b1 steps up (vin = -Vref/4 and
    # +Vref/4, codes 384 and 640) the residue falls by (1 + d) Vref while the code gains 256, which stands for Vref
    # at the residue, so the transfer falls back by d Vref at the residue, d Vref / 2 = 256 d LSB at the input. A
    # positive d re-enters codes already passed: wider codes, positive DNL summing to +256 d (here +0.768 LSB,
    # shared by at most two codes). A negative d skips: narrower codes, negative DNL. Every other code scales by
    # 2 / (2 + d), under 0.01 LSB after the mean code width is taken out.
    case = model.Case(ideal_params())
    cf = case.stages[0].cf
    result = model.static_linearity(with_stage1(case, cs=(cf[0] * (1 + ratio_error), cf[1] * (1 + ratio_error))))
    step = ratio_error * (VREF / 2) / LSB
    assert step == pytest.approx(256 * ratio_error)
    for code in (384, 640):
        window = result.dnl[code - 3:code + 4]
        assert window.sum() == pytest.approx(step, abs=0.04)
        assert np.all(np.sign(window[np.abs(window) > 0.05]) == np.sign(ratio_error))
    elsewhere = np.r_[result.dnl[1:381], result.dnl[388:637], result.dnl[644:1023]]
    assert np.abs(elsewhere).max() < 0.04
    assert result.missing.size == 0


def test_stage1_ratio_error_per_side_is_averaged():
    # An error on one side only moves the differential gain by half as much.
    both, one = model.Case(ideal_params()), model.Case(ideal_params())
    cf = both.stages[0].cf
    with_stage1(both, cs=(cf[0] * 1.003, cf[1] * 1.003))
    with_stage1(one, cs=(cf[0] * 1.006, cf[1]))
    v = np.linspace(-VREF, VREF, 101)
    dac = np.ones_like(v)
    assert np.allclose(model.ratio_output(v, dac, both.stages[0], VREF), model.ratio_output(v, dac, one.stages[0], VREF))
    assert np.allclose(model.ratio_output(v, dac, both.stages[0], VREF), 2.003 * v - 1.003 * VREF)


# STAGE EQUATIONS

def test_finite_gain_matches_the_measured_incremental_gains():
    gain = {"bottom": 1.990, "middle": 1.998, "top": 1.994}
    error = model.gain_error(gain)
    step = 1e-6
    for region, x in zip(("bottom", "middle", "top"), model.REGIONS_V):
        slope = (model.finite_gain(x + step, error) - model.finite_gain(x - step, error)) / (2 * step)
        assert 2 * slope == pytest.approx(gain[region], abs=1e-7)
    assert model.finite_gain(0.0, error) == 0


def test_flat_gain_error_is_a_gain():
    error = model.gain_error({"bottom": 1.99, "middle": 1.99, "top": 1.99})
    assert model.finite_gain(0.4, error) == pytest.approx(0.4 * 0.995, abs=1e-12)


def test_settling_from_the_previous_output():
    # memory = exp(-t_amp / tau) = 0.1: each output closes 90% of the gap left from the one before.
    settled = model.settle(np.array([1.0, 1.0, 1.0, -1.0]), 0.1)
    assert np.allclose(settled, [0.9, 0.99, 0.999, -0.8001])
    assert np.allclose(model.settle(np.array([1.0]), 0.1, previous=-1.0), [0.8])
    assert np.array_equal(model.settle(np.array([0.3, -0.2]), 0.0), [0.3, -0.2])


def test_slow_settling_costs_sndr_and_full_settling_does_not():
    params = ideal_params()
    quick = model.tone_sndr(model.Case(params), 4096, noise=False)
    params["cells"]["mdac1"]["tau_s"] = params["cells"]["mdac1"]["amplify_s"] / 5
    slow = model.tone_sndr(model.Case(params), 4096, noise=False)
    assert quick > 61 and slow < quick - 6


def test_comparator_levels():
    params = ideal_params()
    params["comparator"] = {"offset_v": 0.002, "sigma_v": 0.0, "cm_shift_v_per_v": 1.5}
    case = model.Case(params, cm_error_v=-0.02)
    # The +Vref/4 comparator moves by 1.5 * -20 mV, the -Vref/4 one the other way, the flash's in proportion.
    assert np.allclose(case.stages[0].levels, [-0.15 + 0.002 + 0.03, 0.15 + 0.002 - 0.03])
    assert np.allclose(case.flash, [-0.3 + 0.002 + 0.06, 0.002, 0.3 + 0.002 - 0.06])


def test_digital_correction():
    bits = [np.array([2, 0, 1])] + [np.array([2, 0, 1])] * 7
    assert list(model.correction(bits, np.array([3, 0, 2]))) == [1023, 0, 512]


def test_input_network_polynomial():
    network = {"amplitude_v": 0.5, "frequency_hz": 4.7e6, "coefficients": [0.99, 0.01, -0.02]}
    assert model.input_network(np.array([0.5, -0.25, 0.0]), network) == pytest.approx(
        [0.5 * (0.99 + 0.01 - 0.02), 0.5 * (-0.99 * 0.5 + 0.01 * 0.25 + 0.02 * 0.125), 0.0])


# MISMATCH CASES

def test_cases_repeat_and_differ():
    params = json.loads(TYPICAL.read_text())
    first, again, other = model.Case(params, 11), model.Case(params, 11), model.Case(params, 12)
    assert first.stages[0].cs == again.stages[0].cs and np.array_equal(first.flash, again.flash)
    assert first.stages[0].cs != other.stages[0].cs
    # Stages 3 to 8 are one cell with draws of their own.
    assert len({stage.cs for stage in first.stages[2:]}) == 6
    assert model.Case(params).stages[0].cs == (5e-13, 5e-13)


@pytest.mark.parametrize("units", [1, 4])
def test_capacitor_sigma_is_per_unit(units):
    # 1%/sqrt(83.36 um2) = 0.1095% per unit; a capacitor of n separate units has 0.1095% / sqrt(n).
    cell = {"units": units, "unit_f": 1.25e-13, "unit_area_um2": 83.36}
    rng = np.random.default_rng(5)
    values = np.array([model.capacitor(cell, 1.0, rng) for _ in range(20000)])
    assert values.mean() == pytest.approx(units * 1.25e-13, rel=1e-4)
    assert values.std() / values.mean() == pytest.approx(0.01 / math.sqrt(83.36) / math.sqrt(units), rel=0.03)


# NOISE

def test_sampling_noise():
    # 2kT/C at 300.15 K on 1 pF per side: 91.0 uV rms differential.
    assert model.sampling_noise_v(1e-12, 27.0) == pytest.approx(91.03e-6, rel=1e-3)


def test_noise_is_referred_through_the_stage_gains():
    params = ideal_params()
    params["cells"]["mdac2"]["ota_noise_v"] = 4e-4
    stages, total = model.input_referred_noise(params)
    ktc = [model.sampling_noise_v(2 * units * 1.25e-13, 27.0) for units in (4, 2, 1, 1, 1, 1, 1, 1)]
    assert stages[0] == pytest.approx(ktc[0])
    assert stages[1] == pytest.approx(math.hypot(ktc[1] / 2, 4e-4 / 4))
    assert stages[5] == pytest.approx(ktc[5] / 32)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in stages)))


def test_noise_in_the_conversion_matches_the_referred_figure():
    params = ideal_params()
    params["cells"]["mdac1"]["ota_noise_v"] = 6e-4
    total = model.input_referred_noise(params)[1]
    case = model.Case(params)
    points, cycles = 16384, 7679
    amplitude = converter.AMPLITUDE
    noisy = spectrum.sndr_db(model.convert(model.sine(points, cycles, amplitude), case, True, np.random.default_rng(2)), cycles)
    expected = 10 * math.log10(amplitude**2 / 2 / (LSB**2 / 12 + total**2))
    assert noisy == pytest.approx(expected, abs=0.3)
    assert spectrum.sndr_db(model.convert(model.sine(points, cycles, amplitude), case), cycles) > expected + 2


def test_noise_is_seeded():
    case = model.Case(json.loads(TYPICAL.read_text()), 3)
    v = model.sine(4096, 1919, 0.5)
    first = model.convert(v, case, True, np.random.default_rng(9))
    assert np.array_equal(first, model.convert(v, case, True, np.random.default_rng(9)))
    assert not np.array_equal(first, model.convert(v, case))


# TRANSISTOR COMPARISON

def test_converter_record():
    params = model.load_params(TYPICAL)
    codes = model.converter_codes(params)
    assert len(codes) == converter.POINTS
    default = (np.arange(10, 42)) * 100e-9 + 55e-9
    assert np.array_equal(codes, model.converter_codes(params, default))
    assert 9.5 < model.converter_enob(params) < 10.3
    assert model.converter_enob(ideal_params()) > 9.8


def test_tone_cycles():
    assert model.tone_cycles(32) == 15
    assert model.tone_cycles(4096) == 1919
    assert model.tone_cycles(65536) == 30719
    assert [model.nearest_odd(value) for value in (4.0, 5.2, 5.9, 6.0)] == [3, 5, 5, 5]


# PARAMETER FILE

def garbled(change):
    params = json.loads(TYPICAL.read_text())
    change(params)
    return json.dumps(params)


GARBLES = {
    "missing top key": (garbled(lambda p: p.pop("vref")), "vref: missing"),
    "missing cell key": (garbled(lambda p: p["cells"]["mdac2"].pop("tau_s")), "cells.mdac2.tau_s: missing"),
    "missing gain region": (garbled(lambda p: p["cells"]["mdac1"]["gain"].pop("top")), "cells.mdac1.gain.top: missing"),
    "text for a number": (garbled(lambda p: p["comparator"].update(sigma_v="20m")), "comparator.sigma_v"),
    "true for a number": (garbled(lambda p: p.update(temp_c=True)), "temp_c"),
    "fractional units": (garbled(lambda p: p["cells"]["mdac3"].update(units=1.5)), "cells.mdac3.units"),
    "list for a table": (garbled(lambda p: p.update(comparator=[0.0007, 0.02, 1.5])), "comparator"),
    "negative tau": (garbled(lambda p: p["cells"]["mdac1"].update(tau_s=-4.5e-9)), "cells.mdac1.tau_s"),
    "seven stages": (garbled(lambda p: p["stages"].pop()), "stages"),
    "unknown cell": (garbled(lambda p: p["stages"].__setitem__(4, "mdac4")), "mdac4"),
    "empty coefficients": (garbled(lambda p: p["input_network"].update(coefficients=[])), "coefficients"),
    "text coefficient": (garbled(lambda p: p["input_network"].update(coefficients=[1.0, "x"])), "coefficients"),
    "NaN": (TYPICAL.read_text().replace('"ota_noise_v": 2.8e-4', '"ota_noise_v": NaN'), "cells.mdac2.ota_noise_v"),
    "Infinity": (TYPICAL.read_text().replace('"temp_c": 27.0', '"temp_c": Infinity'), "temp_c"),
    "truncated": (TYPICAL.read_text()[:700], "not valid JSON"),
    "empty": ("", "not valid JSON"),
    "not a table": ("[1, 2, 3]", "expected a table"),
}


def test_typical_file_loads():
    params = model.load_params(TYPICAL)
    assert "not from a simulation" in params["source"]


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_parameters_fail(tmp_path, name, capsys):
    text, message = GARBLES[name]
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError, match=message.replace(".", r"\.").replace("[", r"\[")):
        model.load_params(path)
    assert model.main([str(path), "--cases", "1"]) == 1
    assert message in capsys.readouterr().err


def test_binary_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(model.ParameterError, match="not a text file"):
        model.load_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="can't read"):
        model.load_params(tmp_path / "absent.json")
    done = subprocess.run([sys.executable, "-m", "bedra.model", str(tmp_path / "absent.json")], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert "absent.json" in done.stderr and not done.stdout


# COMMAND LINE

def test_command_line(tmp_path, capsys):
    picture = tmp_path / "dnl.png"
    assert model.main([str(TYPICAL), "--cases", "3", "--plot", str(picture)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    names = ["dnl_cases", "missing_codes", "sndr_db", "sndr_median_db", "dnl_worst_lsb", "inl_worst_lsb",
             *[f"noise_stage{k}_uv" for k in range(1, 9)], "noise_total_uv", "snr_noise_db"]
    assert list(figures) == names
    values = {name: float(value) for name, value in figures.items()}
    assert values["dnl_cases"] == 3 and values["missing_codes"] == 0
    assert 50 < values["sndr_db"] <= values["sndr_median_db"] < 62
    assert values["noise_total_uv"] == pytest.approx(model.input_referred_noise(model.load_params(TYPICAL))[1] * 1e6, abs=0.01)
    assert 0 < picture.stat().st_size < 100_000


def test_cases_and_worst_picks():
    params = model.load_params(TYPICAL)
    results = model.run_cases(params, cases=4, seed=20, noise=False)
    assert [result.seed for result in results] == [20, 21, 22, 23]
    figures = model.summary(params, results)
    assert figures["sndr_db"] == min(result.sndr_db for result in results)
    assert figures["dnl_worst_lsb"] == max((result.static.worst_dnl for result in results), key=abs)
    assert abs(model.worst_static(results).static.worst_dnl) == max(abs(result.static.worst_dnl) for result in results)
    assert figures["sndr_db"] == model.summary(params, results[::-1])["sndr_db"]
    assert figures["dnl_worst_lsb"] == model.summary(params, results[::-1])["dnl_worst_lsb"]
