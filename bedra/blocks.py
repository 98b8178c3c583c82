import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from bedra.converter import VREF

UNIT_F = 125e-15
UNIT_AREA_UM2 = 9.13 * 9.13
UNITS = {"mdac1": 4, "mdac2": 2, "mdac3": 1}
STAGES = ["mdac1", "mdac2", "mdac3", "mdac3", "mdac3", "mdac3", "mdac3", "mdac3"]
# The comparator's random offset is drawn at the sigma that the comparator_offset row allows, so that every
# comparator that meets that row is covered; thirty mismatch runs a corner would cost more than the bench's share.
COMPARATOR_SIGMA_V = 0.020
CM_STEP_V = 0.020
HELD_SAMPLES = 23
INPUT_CYCLES = 11
POLYNOMIAL_ORDER = 5
FAULTS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|transient op finished|"
                    r"no such vector|is not available or has zero length|could not find include file|unable to open|"
                    r"undefined parameter|measure .* failed")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


# RUNNING NGSPICE

def simulate(folder, name, text):
    """Runs one deck in folder and returns its "name = number" lines. Any ngspice fault voids the run."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    fault = FAULTS.search(output)
    if done.returncode or fault:
        why = fault.group(0).strip() if fault else f"ngspice exited with {done.returncode}"
        raise SimulationError(f"{name}: {why}; see {log}")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values, output


def wanted(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SimulationError(f"{deck}: no finite value for {', '.join(missing)}")
    return [values[name] for name in names]


def prepare(path, root, header, netlist):
    """A testbench of benches/ as a deck of its own: the corner's header and cells, the levels by full path."""
    lines = Path(root, path).read_text().splitlines()
    body = [re.sub(r"^\.include\s+\.\./(\S+)", lambda match: f'.include "{root}/{match[1]}"', line) for line in lines[1:]]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SimulationError(f"the stage-gain deck no longer holds exactly one {old.strip()!r}")
    return text.replace(old, new)


# STAGE GAIN AND SETTLING

# The residue of the top-region step (0.1 V to 0.4 V) is read 4 ns and 8 ns into the amplification phase, and a
# single pole through the sizes of both errors from the settled residue gives the loop's time constant. With the
# output reset the fast corners can overshoot by 8 ns, so the errors' signs are not compared. Later readings fall
# within the loop's small overshoot, where no single pole fits.
TAIL = """
* SETTLING TAIL
meas tran amplify_start when v(ph2e)=$&half rise=1 td=650n
let tail_read1 = amplify_start + 4n
let tail_read2 = amplify_start + 8n
meas tran tail1 find residue at=$&tail_read1
meas tran tail2 find residue at=$&tail_read2
let tau_s = 4n / ln(abs(tail1 - out6) / abs(tail2 - out6))
let amplify_s = hold6 - amplify_start
print tau_s amplify_s
"""

LATER_LOAD = """xs2 r1p r1n ph2 ph2b ph2e ph2eb vcmi vdd 0 stage8_load
xhi2 r1p r1n t1p t1n ph2eb hi2 hi2_b hi2_ready vdd 0 comparator
xlo2 r1p r1n t1n t1p ph2eb lo2 lo2_b lo2_ready vdd 0 comparator"""


def gain_deck(cell, root, header, netlist):
    """stage1_gain's testbench, with the settling tail read as well; for mdac2 and mdac3 the stage under test is
    swapped in and loaded by an mdac3 input network and two comparators, as stages 2 to 7 are."""
    text = prepare("benches/stage1_gain.sp", root, header, netlist)
    text = replace_once(text, "\n.endc", TAIL + ".endc")
    if cell == "mdac1":
        return text
    stage = {"mdac2": "stage2", "mdac3": "stage3"}[cell]
    text = replace_once(text, "cells/levels/stage1.sp", f"cells/levels/{stage}.sp")
    text = replace_once(text, "cells/levels/stage2_load.sp", "cells/levels/dummy.sp")
    text = replace_once(text, "vcmi vdd 0 stage1\n", f"vcmi vdd 0 {stage}\n")
    text = replace_once(text, "xs2 r1p r1n t1p t1n ph2 ph2b ph2e ph2eb vcmi vdd 0 stage2_load", LATER_LOAD)
    return text.replace("stage-1 interstage gain", f"{stage} interstage gain", 1)


def stage_gain(folder, cell, root, header, netlist):
    values, _ = simulate(folder, f"gain_{cell}", gain_deck(cell, root, header, netlist))
    bottom, middle, top, tau, amplify = wanted(values, ["gain_bottom", "gain_middle", "gain_top", "tau_s", "amplify_s"], cell)
    if not 0 < tau < amplify:
        raise SimulationError(f"gain_{cell}: the settling tail gives a time constant of {tau:.3g} s")
    return {"gain": {"bottom": bottom, "middle": middle, "top": top}, "tau_s": tau, "amplify_s": amplify}


# OTA NOISE

# Loads in amplification: the next stage's Cs and Cf, its comparators and the output wires.
LOADS_F = {"mdac1": 530e-15, "mdac2": 280e-15, "mdac3": 280e-15}
SUMMING_F = 20e-15
# mdac1 is extracted whole, so its OTA alone is taken from the leaves' own extractions (make draw), joined as in
# benches/mdac1_apart.sp.
OTA_APART = [f"build/extracted/{leaf}.spice" for leaf in ["mdac1_amp.merged", "mdac1_comp", "mdac1_boot", "mdac1_switch.merged",
                                                         "mdac1_array", "mdac1_decode", "mdac1_cmfb"]] + ["benches/mdac1_apart.sp"]


def noise_deck(cell, root, header, netlist):
    """The OTA held in amplification with its feedback and load capacitors. The nodes that only capacitors hold
    in the MDAC are tied for the operating point through 1 GH, which is open over the noise band: the summing
    nodes to vcmi, the first-stage load gates to the first-stage common mode, as sampling leaves them, and cmfb
    to an ideal common-mode loop, clamped to the supplies because Newton steps otherwise ended at a rail. Over
    the noise band cmfb sits on 1 nF, as on a source: with the ideal loop acting there, mdac2's closed-loop gain
    read 1.93 and its bandwidth 8 MHz."""
    feedback = UNITS[cell] * UNIT_F
    return "\n".join([
        f"Bedra {cell} OTA noise in amplification",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[f'.include "{root}/{path}"' for path in OTA_APART],
        "xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias",
        "vvdd vdd 0 {vdd}",
        "vibias ibias_source 0 {vdd}",
        "iibias ibias_source ibias 20u",
        "vbottom bottom 0 dc 0.55 ac 1",
        f"xota inp inn outp outn cmfb 0 vdd vbp vbpc vbnc vdd 0 {cell}_ota",
        f"cfp outp inn {feedback:.4g}",
        f"cfn outn inp {feedback:.4g}",
        f"csp inn bottom {feedback:.4g}",
        f"csn inp bottom {feedback:.4g}",
        f"cpp inn 0 {SUMMING_F:.4g}",
        f"cpn inp 0 {SUMMING_F:.4g}",
        f"clp outp 0 {LOADS_F[cell]:.4g}",
        f"cln outn 0 {LOADS_F[cell]:.4g}",
        "lsp inn vcmi 1g",
        "lsn inp vcmi 1g",
        "lld xota.ld ld_hold 1g",
        "eld ld_hold 0 value={(v(xota.o1p) + v(xota.o1n)) / 2}",
        "lcm cmfb cmfb_hold 1g",
        "bcm cmfb_hold 0 v = max(0, min({vdd}, 0.6 + 100 * ((v(outp) + v(outn)) / 2 - 0.55)))",
        "ccm cmfb 0 1n",
        ".control",
        "op",
        "let out_common = (v(outp) + v(outn)) / 2",
        "let out_differential = v(outp) - v(outn)",
        "print out_common out_differential",
        "noise v(outp, outn) vbottom dec 20 10k 10g",
        "setplot noise2",
        "let ota_noise_v = onoise_total",
        "print ota_noise_v",
        ".endc",
        ".end",
    ]) + "\n"


def ota_noise(folder, cell, root, header, netlist):
    values, _ = simulate(folder, f"noise_{cell}", noise_deck(cell, root, header, netlist))
    common, differential, noise = wanted(values, ["out_common", "out_differential", "ota_noise_v"], f"noise_{cell}")
    if abs(common - 0.55) > 0.01 or abs(differential) > 0.01:
        raise SimulationError(f"noise_{cell}: the held OTA sits at {common:.3f} V common mode, {differential:.3f} V apart")
    return noise


# COMPARATOR

def comparator(folder, root, header, netlist):
    values, _ = simulate(folder, "comparator", prepare("benches/comparator.sp", root, header, netlist))
    offset, low, high = wanted(values, ["offset_mv", "trip_cm_low_mv", "trip_cm_high_mv"], "comparator")
    return {"offset_v": offset / 1e3, "sigma_v": COMPARATOR_SIGMA_V, "cm_shift_v_per_v": (high - low) / 1e3 / (2 * CM_STEP_V)}


# INPUT NETWORK

HELD = """
let count = 0
while count < 23
  let sample = held[count]
  echo "held_sample $&count $&sample"
  let count = count + 1
end
"""


def fit_input_network(held):
    """Memoryless polynomial through the held samples of the 11/23 tone, in the input normalised to its peak."""
    held = np.asarray(held, dtype=float)
    if held.shape != (HELD_SAMPLES,) or not np.all(np.isfinite(held)):
        raise SimulationError(f"expected {HELD_SAMPLES} finite held samples, got an array of shape {held.shape}")
    phase = 2 * np.pi * INPUT_CYCLES * np.arange(len(held)) / len(held)
    cosine, sine = 2 * np.mean(held * np.cos(phase)), 2 * np.mean(held * np.sin(phase))
    amplitude = math.hypot(cosine, sine)
    tone = np.sin(phase + math.atan2(cosine, sine))
    powers = np.column_stack([tone**order for order in range(1, POLYNOMIAL_ORDER + 1)])
    coefficients = np.linalg.lstsq(powers, held / amplitude, rcond=None)[0]
    return amplitude, coefficients / coefficients[0]


def input_network(folder, root, header, netlist):
    text = replace_once(prepare("benches/input_switch.sp", root, header, netlist), "\n.endc", HELD + ".endc")
    values, output = simulate(folder, "input_switch", text)
    wanted(values, ["thd_dbc"], "input_switch")
    held = {int(index): float(value) for index, value in re.findall(r"(?m)^held_sample (\d+) (\S+)$", output)}
    if sorted(held) != list(range(HELD_SAMPLES)):
        raise SimulationError(f"input_switch: {len(held)} held samples read, not {HELD_SAMPLES}")
    amplitude, coefficients = fit_input_network([held[index] for index in range(HELD_SAMPLES)])
    return {"amplitude_v": amplitude, "frequency_hz": 10e6 * INPUT_CYCLES / HELD_SAMPLES, "coefficients": list(coefficients),
            "thd_dbc": values["thd_dbc"]}


# PARAMETERS

def parameters(folder, root, header, netlist, corner, temp, vdd):
    """Every parameter of the error model, from block simulations at this corner."""
    folder = Path(folder)
    cells = {}
    for cell, units in UNITS.items():
        cells[cell] = {"units": units, "unit_f": UNIT_F, "unit_area_um2": UNIT_AREA_UM2,
                       **stage_gain(folder, cell, root, header, netlist), "ota_noise_v": ota_noise(folder, cell, root, header, netlist)}
    return {
        "corner": corner, "temp_c": temp, "vdd": vdd, "vref": VREF,
        "source": f"block simulations at {corner}: stage1_gain's testbench for mdac1, mdac2 and mdac3, .noise of each OTA "
                  "held in amplification, the comparator and input_switch testbenches; comparator sigma at the row's limit",
        "capacitor_sigma_pct_um": 1.0,
        "cells": cells,
        "stages": STAGES,
        "comparator": comparator(folder, root, header, netlist),
        "input_network": input_network(folder, root, header, netlist),
    }


def write(path, values):
    Path(path).write_text(json.dumps(values, indent=2) + "\n")
