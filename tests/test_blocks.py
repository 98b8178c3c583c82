import math
import numpy as np
import pytest

from bedra import blocks

PHASE = 2 * np.pi * blocks.INPUT_CYCLES * np.arange(blocks.HELD_SAMPLES) / blocks.HELD_SAMPLES


def held(amplitude, coefficients, offset=0.3):
    tone = np.sin(PHASE + offset)
    return amplitude * sum(c * tone ** (order + 1) for order, c in enumerate(coefficients))


# INPUT NETWORK FIT

def test_linear_network_gives_unit_polynomial():
    amplitude, coefficients = blocks.fit_input_network(held(0.5664, [1.0]))
    assert amplitude == pytest.approx(0.5664, rel=1e-9)
    assert coefficients == pytest.approx([1, 0, 0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_compressive_and_expansive_third_order(sign):
    # A third-order term also moves the fundamental by 3/4 c3, which the fit must not take for gain.
    c3 = sign * 2e-3
    amplitude, coefficients = blocks.fit_input_network(held(0.5, [1.0, 0.0, c3]))
    assert coefficients[2] == pytest.approx(c3, rel=1e-6)
    assert coefficients[1] == pytest.approx(0, abs=1e-9)
    assert amplitude == pytest.approx(0.5 * (1 + 0.75 * c3), rel=1e-9)


def test_second_order_keeps_its_sign_in_either_phase():
    for offset in (0.3, 2.1):
        _, coefficients = blocks.fit_input_network(held(0.5, [1.0, -1e-3], offset))
        assert coefficients[1] == pytest.approx(-1e-3, rel=1e-6)


@pytest.mark.parametrize("samples", [np.zeros(22), np.full(23, np.nan), np.zeros((23, 2))])
def test_garbled_held_samples_fail(samples):
    with pytest.raises(blocks.SimulationError):
        blocks.fit_input_network(samples)


# DECKS

def test_prepare_points_the_levels_at_the_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.sp").write_text("Title\n.include ../cells/levels/stage1.sp\nr1 a 0 1k\n.end\n")
    text = blocks.prepare("benches/bench.sp", tmp_path, "/h/header.spice", "/h/cells.spice").splitlines()
    assert text[:3] == ["Title", '.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert f'.include "{tmp_path}/cells/levels/stage1.sp"' in text


def test_gain_deck_swaps_the_stage_under_test(tmp_path):
    text = blocks.gain_deck("mdac3", blocks.Path.cwd(), "/h/header.spice", "/h/cells.spice")
    assert "vcmi vdd 0 stage3\n" in text and "stage2_load" not in text
    assert "stage8_load" in text and "print tau_s amplify_s" in text
    with pytest.raises(KeyError):
        blocks.gain_deck("mdac9", blocks.Path.cwd(), "/h/header.spice", "/h/cells.spice")


def test_simulate_reads_values_and_fails_on_errors(tmp_path):
    values, _ = blocks.simulate(tmp_path, "good", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet x = v(b)\nprint x\n.endc\n.end\n")
    assert values["x"] == pytest.approx(0.75)
    with pytest.raises(blocks.SimulationError):
        blocks.simulate(tmp_path, "bad", "broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(blocks.SimulationError):
        blocks.simulate(tmp_path, "missing", 'missing\n.include "/nowhere/cells.spice"\n.end\n')
    with pytest.raises(blocks.SimulationError):
        blocks.wanted({"x": math.nan}, ["x"], "deck")
    with pytest.raises(blocks.SimulationError):
        blocks.wanted({}, ["x"], "deck")
