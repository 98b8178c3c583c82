import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bedra import spectrum

PERIOD = 100e-9
DUTY = 0.55
PREROLL = 14  # start-up (4 cycles at tt) and latency (6), with 4 cycles to spare
POINTS = 64
CYCLES = 31
TOTAL = PREROLL + POINTS
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)  # differential peak, -0.5 dBFS
RAMP = 100e-9
RESET_CYCLES = 2
SETTLED_V = 10e-3  # common-mode band that counts as settled, as in the loops testbench
STAGES = 8
LEVELS = ["cells/levels/stage1.sp", "cells/levels/stage2.sp", "cells/levels/stage3.sp", "cells/levels/flash.sp", "cells/levels/dummy.sp",
          "cells/levels/top.sp", "benches/cosim/correction_cosim.sp"]
COSIM = "build/rtl/bedra_correction.vvp"
REFERENCES = {"refp": 0.85, "refn": 0.25, "vcm": 0.55}
SUPPLIES = ["vdd", *REFERENCES, "ibias"]


class BenchError(RuntimeError):
    pass


# DECK

def deck(root, header, netlist, vdd):
    fin = CYCLES / POINTS / PERIOD
    bits = " ".join(f"hi{k} lo{k}" for k in range(1, STAGES + 1))
    saved = [f"v(xdut.r{k}p) v(xdut.r{k}n)" for k in range(1, STAGES + 1)] + [f"v(dout{n})" for n in range(10)]
    lines = [
        "Bedra whole converter, coherent near-Nyquist sine",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* The d_cosim instance makes ngspice cut trtol from 7 to 1, which quadruples the timepoints, so xtrtol",
        "* restores it. reltol=1e-3 halves the run again. Trapezoidal steps stopped with 'timestep too small'.",
        ".option method=gear reltol=1e-3 xtrtol=7",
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
        f"vclock clk_source 0 pulse(0 {vdd} 0 100p 100p {DUTY * PERIOD - 100e-12:.4g} {PERIOD})",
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
        f".save {' '.join(saved)} v(xdut.ph1e) {' '.join(f'i(v{name})' for name in SUPPLIES)}",
        ".control",
        f"tran 2n {TOTAL * PERIOD:.4g}",
        f"wrdata waves.txt {' '.join(saved)} v(xdut.ph1e) {' '.join(f'i(v{name})' for name in SUPPLIES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def read_waves(path, columns):
    """wrdata writes a time column before every vector."""
    try:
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


def startup(time, waves):
    """First cycle from which every OTA output common mode stays within SETTLED_V of its final value."""
    worst = 0
    for stage in range(1, STAGES + 1):
        # Odd stages amplify while clk is low, even stages while it is high: read each just before its phase ends.
        end = PERIOD - 2e-9 if stage % 2 else DUTY * PERIOD - 2e-9
        instants = np.arange(TOTAL) * PERIOD + end
        common = (at(time, waves[f"r{stage}p"], instants) + at(time, waves[f"r{stage}n"], instants)) / 2
        final = np.median(common[-10:])
        outside = np.nonzero(np.abs(common - final) > SETTLED_V)[0]
        worst = max(worst, outside[-1] + 1 if outside.size else 0)
    return worst


def sampling_delay(time, waves):
    """Mean time of the stage-1 sampling edge (falling ph1e) after each rising clk edge, over the record."""
    level = waves["ph1e"]
    half = level.max() / 2
    falls = np.nonzero((level[:-1] >= half) & (level[1:] < half))[0]
    edges = time[falls] + (half - level[falls]) * (time[falls + 1] - time[falls]) / (level[falls + 1] - level[falls])
    edges = edges[edges > PREROLL * PERIOD]
    if len(edges) < POINTS // 2:
        raise BenchError("ph1e does not fall once a cycle")
    return float(np.mean(edges % PERIOD))


def latency(record, delay):
    """Cycles from the stage-1 sampling edge of a sample to the cycle in which its code is read out.

    The code read in cycle m is sample m - L, taken at (m - L) PERIOD + delay, so the tone's phase in the record is
    2 pi f (delay - L PERIOD); 31 and 64 share no factor, so L in 0..63 follows from the phase alone.
    """
    phase = spectrum.tone_phase(record, CYCLES) - 2 * math.pi * CYCLES * PREROLL / POINTS
    step = 2 * math.pi * CYCLES / POINTS
    errors = [abs(math.remainder(phase - step * (delay / PERIOD - cycles), 2 * math.pi)) for cycles in range(POINTS)]
    best = int(np.argmin(errors))
    return best, errors[best] / step * PERIOD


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
    (folder / "converter.sp").write_text(deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see ngspice.log")
    if "Transient op finished" in text:
        raise BenchError("the operating point converged only by the transient fallback; see ngspice.log")

    columns = [f"r{k}{side}" for k in range(1, STAGES + 1) for side in "pn"] + [f"dout{n}" for n in range(10)] + ["ph1e"]
    columns += [f"i_{name}" for name in SUPPLIES]
    time, waves = read_waves(folder / "waves.txt", columns)
    every = codes(time, waves, vdd)
    with open(folder / "codes.txt", "w") as out:
        out.write("# cycle code\n")
        out.writelines(f"{cycle} {code}\n" for cycle, code in enumerate(every))
    record = every[PREROLL:]
    spectrum.check(record, POINTS)
    sndr = spectrum.sndr_db(record, CYCLES)
    cycles, residue = latency(record, sampling_delay(time, waves))
    settled = startup(time, waves)

    volts = {"vdd": vdd, "ibias": vdd, **REFERENCES}
    window = time >= PREROLL * PERIOD
    powers = {name: -volts[name] * np.trapezoid(waves[f"i_{name}"][window], time[window]) / (time[window][-1] - time[window][0]) * 1e3
              for name in SUPPLIES}

    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {spectrum.enob(sndr):.4f}")
    print(f"startup_cycles = {settled}")
    print(f"latency = {cycles}")
    print(f"latency_residue_ns = {residue * 1e9:.3f}")
    print(f"record_first_cycle = {PREROLL}")
    for name, milliwatts in powers.items():
        print(f"power_{name}_mw = {milliwatts:.4f}")
    print(f"power_mw = {sum(powers.values()):.4f}")
    if settled + cycles > PREROLL:
        raise BenchError(f"start-up ({settled} cycles) and latency ({cycles}) exceed the {PREROLL}-cycle pre-roll, so the record holds unsettled codes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.RecordError, KeyError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
