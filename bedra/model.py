import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

from bedra import converter, linearity, spectrum

BITS = 10
CODES = 2**BITS
STAGES = 8
BOLTZMANN = 1.380649e-23
REGIONS_V = (-0.5, 0.0, 0.5)  # differential residue of the bottom, middle and top gain readings
FLASH_LEVELS = (-0.5, 0.0, 0.5)  # of Vref
LATENCY = 6  # cycles from a sample to its code
LEAD = 4  # cycles converted before a record so that every OTA starts from its own last residue
RAMP_STEPS = 64  # ramp points per LSB
RAMP_MARGIN = 128  # LSB beyond each end of the full scale, so that a stage-1 gain 20% low still reaches both end codes
LONG_POINTS = 4096
SWEEP_SAMPLES = 2**20
SWEEP_POINTS = 65536
SWEEP_AMPLITUDE = 1.03  # of Vref, so that the code density reaches both end codes
DNL_LIMIT = 0.8
NOISE_STREAM = 1


class ParameterError(ValueError):
    pass


# PARAMETER FILE

TEXT, NUMBER, POSITIVE, NON_NEGATIVE, COUNT = "text", "a number", "a positive number", "a number of at least 0", "a whole number of at least 1"
CELL = {
    "units": COUNT, "unit_f": POSITIVE, "unit_area_um2": POSITIVE,
    "gain": {"bottom": POSITIVE, "middle": POSITIVE, "top": POSITIVE},
    "tau_s": NON_NEGATIVE, "amplify_s": POSITIVE, "ota_noise_v": NON_NEGATIVE,
}
SCHEMA = {
    "corner": TEXT, "temp_c": NUMBER, "vdd": POSITIVE, "vref": POSITIVE, "source": TEXT,
    "capacitor_sigma_pct_um": NON_NEGATIVE,
    "cells": dict,
    "stages": list,
    "comparator": {"offset_v": NUMBER, "sigma_v": NON_NEGATIVE, "cm_shift_v_per_v": NUMBER},
    "input_network": {"amplitude_v": POSITIVE, "frequency_hz": POSITIVE, "coefficients": list},
}


def check_value(value, kind, name):
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            raise ParameterError(f"{name or 'the file'}: expected a table of {', '.join(kind)}, got {value!r}")
        for key, inner in kind.items():
            path = f"{name}.{key}" if name else key
            if key not in value:
                raise ParameterError(f"{path}: missing")
            check_value(value[key], inner, path)
    elif kind is dict or kind is list:
        if not isinstance(value, kind):
            raise ParameterError(f"{name}: expected a {'table' if kind is dict else 'list'}, got {value!r}")
    elif kind == TEXT:
        if not isinstance(value, str):
            raise ParameterError(f"{name}: expected text, got {value!r}")
    else:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}: expected {kind}, got {value!r}")
        if not math.isfinite(value):
            raise ParameterError(f"{name}: {value!r} is not a finite number")
        if (kind == COUNT and (not isinstance(value, int) or value < 1)) or (kind == POSITIVE and value <= 0) \
                or (kind == NON_NEGATIVE and value < 0):
            raise ParameterError(f"{name}: expected {kind}, got {value!r}")


def check_params(params):
    check_value(params, SCHEMA, "")
    for name, cell in params["cells"].items():
        check_value(cell, CELL, f"cells.{name}")
    stages = params["stages"]
    if len(stages) != STAGES:
        raise ParameterError(f"stages: expected {STAGES} cell names, got {len(stages)}")
    for number, name in enumerate(stages, 1):
        if name not in params["cells"]:
            raise ParameterError(f"stages: stage {number} names {name!r}, which is not in cells")
    coefficients = params["input_network"]["coefficients"]
    if not coefficients:
        raise ParameterError("input_network.coefficients: empty")
    for number, value in enumerate(coefficients, 1):
        check_value(value, NUMBER, f"input_network.coefficients[c{number}]")
    return params


def load_params(path):
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except OSError as error:
        raise ParameterError(f"{path}: can't read the parameter file: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not a text file") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON: {error}") from None
    try:
        return check_params(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# STAGE EQUATIONS

def capacitor(cell, sigma_pct_um, rng):
    """Sum of the cell's unit capacitors, each a separate instance with its own mismatch draw."""
    units = np.full(cell["units"], cell["unit_f"])
    if rng is not None:
        units *= 1 + sigma_pct_um / 100 / math.sqrt(cell["unit_area_um2"]) * rng.standard_normal(cell["units"])
    return float(units.sum())


def side_output(vin, dac, cs, cf, vref):
    """Charge balance of one side of the flip-around MDAC, dac in {-1, 0, +1}."""
    return ((cs + cf) * vin - cs * dac * vref) / cf


def ratio_output(vin, dac, stage, vref):
    """Differential output with an ideal OTA, the mean of the two sides' charge equations."""
    return (side_output(vin, dac, stage.cs[0], stage.cf[0], vref) + side_output(vin, dac, stage.cs[1], stage.cf[1], vref)) / 2


def gain_error(gain):
    """Coefficients (c, b, a) of e(u) = a + b u + c u^2 through the relative shortfalls 1 - G/2 of the bottom,
    middle and top incremental gains, measured with nominal capacitors."""
    return np.polyfit(REGIONS_V, [1 - gain[region] / 2 for region in ("bottom", "middle", "top")], 2)


def finite_gain(x, error):
    """vout = x - integral of e(u) from 0 to x, so that the incremental gain is (1 + Cs/Cf)(1 - e(x))."""
    c, b, a = error
    return x - x * (a + x * (b / 2 + x * c / 3))


def settle(target, memory, previous=0.0):
    """Single pole from the previous sample's output, which the OTA keeps through sampling:
    v[n] = target[n] + (v[n-1] - target[n]) memory, with memory = exp(-t_amp / tau)."""
    if not memory:
        return target
    output, _ = lfilter([1 - memory], [1, -memory], target, zi=[memory * previous])
    return output


def comparator_levels(levels, comparator, rng, cm_error_v, vref):
    """Trip points: ideal level, systematic offset, random draw, and the common-mode shift.

    cm_shift_v_per_v is measured on the +Vref/4 comparator. The shift comes from the signal and threshold pairs'
    unequal transconductance, so it scales with the level: the -Vref/4 comparator, which is the same cell with its
    threshold pair swapped, moves the other way, and the zero comparator not at all.
    """
    levels = np.asarray(levels, dtype=float)
    drawn = np.zeros(len(levels)) if rng is None else rng.standard_normal(len(levels))
    shift = comparator["cm_shift_v_per_v"] * cm_error_v * levels / (vref / 4)
    return levels + comparator["offset_v"] + comparator["sigma_v"] * drawn + shift


def decide(v, levels):
    """Number of comparators whose trip point lies below v."""
    decision = np.zeros(len(v), dtype=np.int64)
    for level in levels:
        decision += v > level
    return decision


def correction(stage_bits, flash):
    """Code = sum of b_k 2^(9-k) over stages 1 to 8, plus the flash."""
    return sum(bits << (BITS - 1 - k) for k, bits in enumerate(stage_bits, 1)) + flash


# NOISE

def sampling_noise_v(c_sample, temp_c):
    """Differential rms of kT/C on both sides: 2kT/C, C = Cs + Cf of one side."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / c_sample)


def input_referred_noise(params):
    """Each stage's noise at the converter input (V rms, differential), and the total.

    A stage's sampling noise is divided by the nominal gains ahead of it, its OTA's by those up to and including its
    own. The OTA figure is the output-referred noise from .noise in amplification, an estimate: ngspice has no
    periodic noise analysis.
    """
    gain, stages = 1.0, []
    for name in params["stages"]:
        cell = params["cells"][name]
        sampled = sampling_noise_v(2 * cell["units"] * cell["unit_f"], params["temp_c"]) / gain
        gain *= cell["gain"]["middle"]
        stages.append(math.hypot(sampled, cell["ota_noise_v"] / gain))
    return stages, math.sqrt(sum(value**2 for value in stages))


def snr_noise_db(params):
    """Full-scale sine against quantization and thermal noise together."""
    vref = params["vref"]
    quantization = vref / (CODES / 2) / math.sqrt(12)
    return 20 * math.log10(vref / math.sqrt(2) / math.hypot(quantization, input_referred_noise(params)[1]))


# INPUT NETWORK

def input_network(v, network):
    """Held sample of the input switch and sampling capacitors: amplitude * (c1 x + c2 x^2 + ...), x = v / amplitude."""
    x = np.asarray(v, dtype=float) / network["amplitude_v"]
    return network["amplitude_v"] * np.polynomial.polynomial.polyval(x, [0.0, *network["coefficients"]])


# CONVERTER

@dataclass
class Stage:
    cs: tuple  # p and n side, F
    cf: tuple
    levels: np.ndarray  # comparator trip points, V
    error: np.ndarray
    memory: float
    sampling_v: float
    amplifier_v: float


class Case:
    """One mismatch draw: every unit capacitor and every comparator offset, from a Generator seeded with `seed`.

    seed None gives the nominal converter: no random draw, the systematic comparator offset kept.
    """

    def __init__(self, params, seed=None, cm_error_v=0.0):
        self.seed = seed
        self.vref = params["vref"]
        self.network = params["input_network"]
        rng = None if seed is None else np.random.default_rng(seed)
        self.stages = [self.stage(params, params["cells"][name], rng, cm_error_v) for name in params["stages"]]
        levels = [level * self.vref for level in FLASH_LEVELS]
        self.flash = comparator_levels(levels, params["comparator"], rng, cm_error_v, self.vref)

    def stage(self, params, cell, rng, cm_error_v):
        sigma = params["capacitor_sigma_pct_um"]
        cs_p, cf_p, cs_n, cf_n = (capacitor(cell, sigma, rng) for _ in range(4))
        levels = comparator_levels([-self.vref / 4, self.vref / 4], params["comparator"], rng, cm_error_v, self.vref)
        memory = math.exp(-cell["amplify_s"] / cell["tau_s"]) if cell["tau_s"] > 0 else 0.0
        sampling = sampling_noise_v(2 * cell["units"] * cell["unit_f"], params["temp_c"])
        return Stage((cs_p, cs_n), (cf_p, cf_n), levels, gain_error(cell["gain"]), memory, sampling, cell["ota_noise_v"])


def convert(samples, case, noise=False, rng=None):
    """Codes of a sequence of differential input samples (V), one conversion each, in order."""
    v = input_network(samples, case.network)
    if noise and rng is None:
        rng = np.random.default_rng([case.seed or 0, NOISE_STREAM])

    stage_bits = []
    for stage in case.stages:
        bits = decide(v, stage.levels)
        stage_bits.append(bits)
        held = v + stage.sampling_v * rng.standard_normal(len(v)) if noise else v
        v = settle(finite_gain(ratio_output(held, bits - 1, stage, case.vref), stage.error), stage.memory)
        if noise:
            v = v + stage.amplifier_v * rng.standard_normal(len(v))
    return correction(stage_bits, decide(v, case.flash))


# MEASUREMENTS

def ramp(vref):
    """A slow ramp with RAMP_STEPS points per LSB, each half a step off the ideal transitions."""
    lsb = vref / (CODES / 2)
    count = (CODES // 2 + RAMP_MARGIN) * RAMP_STEPS
    return (np.arange(-count, count) + 0.5) * lsb / RAMP_STEPS


def static_linearity(case):
    return linearity.dnl_inl(convert(ramp(case.vref), case))


def nearest_odd(value):
    """Nearest odd whole number, ties going down; an odd cycle count is coprime with a record of 2^n points."""
    return 2 * math.ceil(value / 2) - 1


def tone_cycles(points):
    """Cycles of the converter bench's tone (15 in 32 clocks) in a coherent record of `points`."""
    if points == converter.POINTS:
        return converter.CYCLES
    return nearest_odd(points * converter.CYCLES / converter.POINTS)


def sine(points, cycles, amplitude):
    """A coherent sine sampled at the stage-1 sampling edge of each cycle."""
    times = np.arange(points) * converter.PERIOD + converter.DUTY * converter.PERIOD
    return amplitude * np.sin(2 * np.pi * cycles / (points * converter.PERIOD) * times)


def tone_sndr(case, points, noise, rng=None, amplitude=converter.AMPLITUDE):
    cycles = tone_cycles(points)
    return spectrum.sndr_db(convert(sine(points, cycles, amplitude), case, noise, rng), cycles)


def converter_codes(params, times=None):
    """Codes of the nominal case, noise off, for the converter bench's tone sampled at `times` (s from the start of
    its transient). By default the record is that of the bench: its codes of cycles 16 to 47, sampled in cycles 10 to
    41 at the stage-1 sampling edge."""
    period = converter.PERIOD
    if times is None:
        times = (converter.PREROLL - LATENCY + np.arange(converter.POINTS)) * period + converter.DUTY * period
    times = np.asarray(times, dtype=float)
    lead = times[0] - period * np.arange(LEAD, 0, -1)
    frequency = converter.CYCLES / converter.POINTS / period
    samples = converter.AMPLITUDE * np.sin(2 * np.pi * frequency * np.concatenate([lead, times]))
    return convert(samples, Case(params))[LEAD:]


def converter_enob(params, times=None):
    return spectrum.enob(spectrum.sndr_db(converter_codes(params, times), converter.CYCLES))


# MISMATCH CASES

@dataclass
class Result:
    index: int
    seed: int
    static: linearity.Linearity
    sndr_db: float


def noise_rng(seed):
    return np.random.default_rng([seed, NOISE_STREAM])


def run_cases(params, cases=40, seed=1, noise=True, points=LONG_POINTS, cm_error_v=0.0):
    results = []
    for index in range(cases):
        case = Case(params, seed + index, cm_error_v)
        sndr = tone_sndr(case, points, noise, noise_rng(seed + index))
        results.append(Result(index, seed + index, static_linearity(case), sndr))
    return results


def worst_static(results):
    return max(results, key=lambda result: (bool(result.static.missing.size), abs(result.static.worst_dnl)))


def summary(params, results):
    sndr = [result.sndr_db for result in results]
    per_stage, total = input_referred_noise(params)
    figures = {
        "dnl_cases": sum(result.static.within(DNL_LIMIT) for result in results),
        "missing_codes": sum(result.static.missing.size for result in results),
        "sndr_db": min(sndr),
        "sndr_median_db": float(np.median(sndr)),
        "dnl_worst_lsb": linearity.worst([result.static.worst_dnl for result in results]),
        "inl_worst_lsb": linearity.worst([result.static.worst_inl for result in results]),
    }
    figures.update({f"noise_stage{k}_uv": value * 1e6 for k, value in enumerate(per_stage, 1)})
    figures["noise_total_uv"] = total * 1e6
    figures["snr_noise_db"] = snr_noise_db(params)
    return figures


def sweep(params, results, noise=True, cm_error_v=0.0):
    """Code density of a long over-ranged sine and a long spectrum, nominal and worst cases."""
    figures = {}
    by_dnl = worst_static(results)
    by_sndr = min(results, key=lambda result: result.sndr_db)
    figures["sweep_dnl_case"] = by_dnl.index
    figures["sweep_sndr_case"] = by_sndr.index
    cycles = nearest_odd(SWEEP_SAMPLES * converter.CYCLES / converter.POINTS)
    for name, seed_density, seed_spectrum in (("nominal", None, None), ("worst", by_dnl.seed, by_sndr.seed)):
        case = Case(params, seed_density, cm_error_v)
        codes = convert(sine(SWEEP_SAMPLES, cycles, SWEEP_AMPLITUDE * params["vref"]), case, noise, noise_rng(seed_density or 0))
        density = linearity.sine_dnl_inl(codes)
        figures[f"sweep_{name}_density_dnl_lsb"] = density.worst_dnl
        figures[f"sweep_{name}_density_inl_lsb"] = density.worst_inl
        figures[f"sweep_{name}_density_missing_codes"] = density.missing.size
        case = Case(params, seed_spectrum, cm_error_v)
        figures[f"sweep_{name}_sndr_db"] = tone_sndr(case, SWEEP_POINTS, noise, noise_rng(seed_spectrum or 0))
    return figures


def plot(result, corner, cases, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(CODES)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.plot(codes, result.static.dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Error model at {corner}: case {result.index} (seed {result.seed}) of {cases}, worst static DNL", fontsize=10)
    lower.plot(codes, result.static.inl, linewidth=0.6)
    lower.set_ylabel("INL, end-point (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedra.model", description="Bedra error model: mismatch cases from block-simulation parameters")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--cases", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1, help="case i uses seed + i")
    parser.add_argument("--plot", metavar="FILE.png", help="DNL and INL of the worst case")
    parser.add_argument("--noise", choices=["on", "off"], default="on")
    parser.add_argument("--tone", choices=["converter", "long"], default="long", help=f"32-point record of the converter bench, or {LONG_POINTS} points")
    parser.add_argument("--cm-offset-mv", type=float, default=0.0, help="common-mode error at the comparator inputs")
    parser.add_argument("--sweep", action="store_true", help="long code-density and spectrum runs")
    arguments = parser.parse_args(argv)
    if arguments.cases < 1:
        parser.error("--cases must be at least 1")
    if not math.isfinite(arguments.cm_offset_mv):
        parser.error("--cm-offset-mv must be a finite number")

    try:
        params = load_params(arguments.params)
        noise = arguments.noise == "on"
        cm_error_v = arguments.cm_offset_mv / 1e3
        points = converter.POINTS if arguments.tone == "converter" else LONG_POINTS
        results = run_cases(params, arguments.cases, arguments.seed, noise, points, cm_error_v)
        figures = summary(params, results)
        if arguments.sweep:
            figures.update(sweep(params, results, noise, cm_error_v))
    except (ParameterError, linearity.LinearityError, spectrum.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}")
    if arguments.plot:
        try:
            plot(worst_static(results), params["corner"], arguments.cases, arguments.plot)
        except OSError as error:
            print(f"model: can't write {arguments.plot}: {error.strerror}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
