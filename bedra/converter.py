import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from bedra import spectrum

PERIOD = 100e-9
DUTY = 0.55
PREROLL = 16  # start-up (5 cycles at ss_cold, 3 at tt) and latency (6), with 5 to spare
POINTS = 32  # long records are the error model's
CYCLES = 15
TOTAL = PREROLL + POINTS
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)  # differential peak, -0.5 dBFS
RAMP = 100e-9
EDGE = 100e-12
STEP_RESETS = (0.3e-9, 0.45e-9, 0.6e-9, 0.75e-9, 0.9e-9, 1.05e-9, 1.2e-9, 1.4e-9, 1.6e-9, 2.0e-9, 2.5e-9, 3.0e-9, 4.0e-9)  # after each clk edge
RESET_CYCLES = 2
SETTLED_V = 10e-3  # common-mode band that counts as settled, as in the loops testbench
FINAL_CYCLES = 8  # whose mean is the final common mode
STAGES = 8
# A run that stops with "timestep too small" is made again once at the second tolerance. At ff the run stopped in
# cycle 23 at 2e-3 and during the supply ramp at 1e-3, each time with no step down to 1e-20 s converging.
RELTOLS = (2e-3, 1.5e-3)
LEVELS = ["cells/levels/stage1.sp", "cells/levels/stage2.sp", "cells/levels/stage3.sp", "cells/levels/flash.sp", "cells/levels/dummy.sp",
          "cells/levels/top.sp", "benches/cosim/correction_cosim.sp"]
COSIM = "build/rtl/bedra_correction.vvp"
REFERENCES = {"refp": 0.85, "refn": 0.25, "vcm": 0.55}
VREF = REFERENCES["refp"] - REFERENCES["refn"]
FULL_SCALE_CODES = spectrum.FULL_SCALE_CODES
SUPPLIES = ["vdd", *REFERENCES, "ibias"]
MODEL_CORNER = "tt"  # where the error model is set against the transistors, on the same tone


class BenchError(RuntimeError):
    pass


# DECK

def clock(vdd):
    """clk at DUTY with 100 ps edges, as a PWL whose extra corners on the flat parts hold the time step short
    while the comparators regenerate. A long step into a regeneration with d_cosim present could not be
    recovered and stopped the run with 'timestep too small'."""
    points = []
    for cycle in range(TOTAL + 1):
        for start, low, high in ((cycle * PERIOD, 0, vdd), (cycle * PERIOD + DUTY * PERIOD, vdd, 0)):
            points += [(start, low), (start + EDGE, high)] + [(start + EDGE + hold, high) for hold in STEP_RESETS]
    rows = [" ".join(f"{time:.6e} {level:g}" for time, level in points[n:n + 8]) for n in range(0, len(points), 8)]
    return "vclock clk_source 0 pwl(\n+ " + "\n+ ".join(rows) + ")"


def deck(root, header, netlist, vdd, reltol=RELTOLS[0]):
    fin = CYCLES / POINTS / PERIOD
    bits = " ".join(f"hi{k} lo{k}" for k in range(1, STAGES + 1))
    saved = [f"v(xdut.r{k}p) v(xdut.r{k}n)" for k in range(1, STAGES + 1)] + [f"v(dout{n})" for n in range(10)]
    lines = [
        "Bedra whole converter, coherent near-Nyquist sine",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* The d_cosim instance makes ngspice cut trtol from 7 to 1, which quadruples the timepoints, so xtrtol",
        "* restores it. reltol=1e-3 halved the run against 1e-4, and 2e-3 takes a fifth fewer iterations again; at tt",
        "* its codes differed from those at 1e-3 in 2 of 32, by one LSB. Trapezoidal steps stopped with 'timestep too small'.",
        f".option method=gear reltol={reltol:g} xtrtol=7",
        *[f'.include "{root}/{name}"' for name in LEVELS],
        "",
        "* MACRO",
        f"xdut vinp vinn refp refn vcm ibias clk {bits} f1 f2 f3 vdd 0 bedra",
        "",
        "* SUPPLY AND REFERENCES",
        f"vvdd vdd 0 pwl(0 0 {RAMP} {vdd})",
        *[f"v{name} {name}_source 0 pwl(0 0 {RAMP} {volts})\nr{name} {name}_source {name} 25" for name, volts in REFERENCES.items()],
        f"vibias ibias_source 0 pwl(0 0 {RAMP} {vdd})",
        f"iibias ibias_source ibias pwl(0 0 {RAMP} 20u)",
        "",
        "* CLOCK AND INPUT",
        clock(vdd),
        "rclock clk_source clk 50",
        f"vinp inp_source vcm sin(0 {AMPLITUDE / 2:.6f} {fin:.6g})",
        f"vinn inn_source vcm sin(0 {-AMPLITUDE / 2:.6f} {fin:.6g})",
        "rinp inp_source vinp 50",
        "rinn inn_source vinn 50",
        f"vreset rst_n 0 pwl(0 0 {RESET_CYCLES * PERIOD + 20e-9:.4g} 0 {RESET_CYCLES * PERIOD + 20.1e-9:.4g} {vdd})",
        "",
        "* CORRECTION LOGIC",
        f"xcorrection clk rst_n {bits} f1 f2 f3 {' '.join(f'dout{n}' for n in range(10))} correction_cosim",
        "",
        "* RUN",
        f".save {' '.join(saved)} {' '.join(f'i(v{name})' for name in SUPPLIES)}",
        ".control",
        f"tran 2n {TOTAL * PERIOD:.4g}",
        f"wrdata waves.txt {' '.join(saved)} {' '.join(f'i(v{name})' for name in SUPPLIES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def read_waves(path, columns):
    """wrdata writes a time column before every vector."""
    try:
        if not Path(path).stat().st_size:
            raise BenchError(f"{path} is empty")
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * len(columns):
        raise BenchError(f"{path} holds {table.shape} values, not {len(columns)} vectors")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] < TOTAL * PERIOD * 0.999:
        raise BenchError(f"{path} ends at {time[-1]:.4g} s, before the record does")
    return time, {name: table[:, 2 * n + 1] for n, name in enumerate(columns)}


def at(time, values, instants):
    return np.interp(instants, time, values)


def codes(time, waves, vdd):
    instants = np.arange(TOTAL) * PERIOD + PERIOD / 2
    bits = [at(time, waves[f"dout{n}"], instants) / vdd for n in range(10)]
    if any(np.any((level > 0.1) & (level < 0.9)) for level in bits):
        raise BenchError("dout is neither 0 nor 1 at a sampling instant")
    return sum((level > 0.5).astype(int) << n for n, level in enumerate(bits))


def amplified(time, waves, stage, side):
    """A stage's output at the end of each amplification phase, one value a cycle.

    Odd stages amplify while clk is low and even stages while it is high, so each is read just before its phase ends.
    """
    end = PERIOD - 2e-9 if stage % 2 else DUTY * PERIOD - 2e-9
    return at(time, waves[f"r{stage}{side}"], np.arange(TOTAL) * PERIOD + end)


def output_common_mode(time, waves, stage):
    return (amplified(time, waves, stage, "p") + amplified(time, waves, stage, "n")) / 2


def startup(time, waves):
    """First cycle from which every OTA output common mode stays within SETTLED_V of its final value, the mean
    of its last FINAL_CYCLES cycles. A common mode that still drifts, or that moves with the residue by more
    than the band, does not settle within the run."""
    worst = 0
    for stage in range(1, STAGES + 1):
        common = output_common_mode(time, waves, stage)
        final = common[-FINAL_CYCLES:].mean()
        outside = np.nonzero(np.abs(common - final) > SETTLED_V)[0]
        worst = max(worst, outside[-1] + 1 if outside.size else 0)
    return worst


def common_mode_errors(time, waves):
    """Each stage's largest distance of its output common mode from vcm over the record (V)."""
    return [float(np.max(np.abs(output_common_mode(time, waves, stage)[PREROLL:] - REFERENCES["vcm"])))
            for stage in range(1, STAGES + 1)]


def latency(time, waves, every):
    """Cycles from a sample's stage-1 conversion to the cycle in which its code is read out.

    Stage 1 leaves 2 vin - (b1 - 1) Vref on its output, so with the right latency twice the input that a code stands
    for, less the stage-1 residue of its sample, is a whole number of Vref. Returns the latency and the rms
    remainder (V), which is a few mV when the latency is right and about Vref/sqrt(12) when it is not.
    """
    residue = amplified(time, waves, 1, "p") - amplified(time, waves, 1, "n")
    volts = (np.asarray(every, dtype=float) - (FULL_SCALE_CODES - 1) / 2) * 2 * VREF / FULL_SCALE_CODES
    cycles = np.arange(PREROLL, TOTAL)
    remainders = []
    for delay in range(PREROLL + 1):
        steps = 2 * volts[cycles] - residue[cycles - delay]
        remainders.append(float(np.sqrt(np.mean((steps - VREF * np.round(steps / VREF)) ** 2))))
    best = int(np.argmin(remainders))
    if remainders[best] > VREF / 20:
        raise BenchError(f"no latency up to {PREROLL} cycles ties the codes to the stage-1 residues "
                         f"(best {best} cycles, {remainders[best] * 1e3:.1f} mV rms off)")
    return best, remainders[best]


# ERROR MODEL

def compare_model(folder, root, vdd, enob, cycles):
    """The error model at this corner, from its own block simulations, on the samples that the record's codes
    stand for. Noise is off because ngspice's devices are silent in transient, and there is no mismatch draw."""
    from bedra import blocks, model

    work = folder / "model"
    work.mkdir(exist_ok=True)
    values = blocks.parameters(work, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), vdd)
    blocks.write(work / "model_params.json", values)
    times = (np.arange(PREROLL, TOTAL) - cycles) * PERIOD + DUTY * PERIOD
    enob_model = model.converter_enob(model.check_params(values), times)
    print(f"enob_model = {enob_model:.4f}")
    print(f"enob_gap = {abs(enob_model - enob):.4f}")


# MAIN

def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    built = root / COSIM
    if not built.exists():
        raise BenchError(f"{COSIM} is missing: run make rtl")
    # ngspice lowers the case of a path in sim_args, so the compiled logic is linked here under a lower-case name.
    link = folder / built.name
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    for reltol in RELTOLS:
        (folder / "converter.sp").write_text(deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, reltol))
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "ngspice.log").read_text(errors="replace")
        if not done.returncode or "Timestep too small" not in text or reltol == RELTOLS[-1]:
            break
        (folder / "ngspice.log").rename(folder / f"ngspice_reltol_{reltol:g}.log")
        print(f"converter: ngspice stopped with 'timestep too small' at reltol={reltol:g}; running again at the next tolerance", file=sys.stderr)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see ngspice.log")
    if "Transient op finished" in text:
        raise BenchError("the operating point converged only by the transient fallback; see ngspice.log")

    columns = [f"r{k}{side}" for k in range(1, STAGES + 1) for side in "pn"] + [f"dout{n}" for n in range(10)]
    columns += [f"i_{name}" for name in SUPPLIES]
    time, waves = read_waves(folder / "waves.txt", columns)
    every = codes(time, waves, vdd)
    with open(folder / "codes.txt", "w") as out:
        out.write("# cycle code\n")
        out.writelines(f"{cycle} {code}\n" for cycle, code in enumerate(every))
    record = every[PREROLL:]
    spectrum.check(record, POINTS)
    sndr = spectrum.sndr_db(record, CYCLES)
    cycles, remainder = latency(time, waves, every)
    settled = startup(time, waves)
    errors = common_mode_errors(time, waves)

    volts = {"vdd": vdd, "ibias": vdd, **REFERENCES}
    window = time >= PREROLL * PERIOD
    powers = {name: -volts[name] * np.trapezoid(waves[f"i_{name}"][window], time[window]) / (time[window][-1] - time[window][0]) * 1e3
              for name in SUPPLIES}

    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {spectrum.enob(sndr):.4f}")
    print(f"startup_cycles = {settled}")
    for stage, error in enumerate(errors, 1):
        print(f"output_cm{stage}_mv = {error * 1e3:.2f}")
    print(f"output_cm_mv = {max(errors) * 1e3:.2f}")
    print(f"latency = {cycles}")
    print(f"latency_remainder_mv = {remainder * 1e3:.3f}")
    print(f"record_first_cycle = {PREROLL}")
    print(f"solver_reltol = {reltol:g}")
    for name, milliwatts in powers.items():
        print(f"power_{name}_mw = {milliwatts:.4f}")
    print(f"power_mw = {sum(powers.values()):.4f}")
    if os.environ["SIGNOFF_CORNER"] == MODEL_CORNER:
        compare_model(folder, root, vdd, spectrum.enob(sndr), cycles)
    if settled + cycles > PREROLL:
        raise BenchError(f"start-up ({settled} cycles) and latency ({cycles}) exceed the {PREROLL}-cycle pre-roll, so the record holds unsettled codes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.RecordError, KeyError, RuntimeError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
