import re
import sys
from pathlib import Path

PHASES = ["ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb"]
DRAWN = ["mdac1"]
TOP = "bedra"
GENERATOR = "xclock"  # already in the testbench
GATE_FF_PER_UM = {"nmos": 1.34, "pmos": 1.07}  # gate charge 0 to 1.2 V over vdd, tt, source and drain at 0.55 V
LENGTH_UM = 0.13  # longer gates count in proportion
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(match.group(1)) * SCALE.get(match.group(2)[:1].lower(), 1)


def read(path, subcircuits):
    lines = []
    for raw in Path(path).read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            subcircuits[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            subcircuits[name][1].append(words)


def count(subcircuits):
    loads = {phase: {"nmos_um": 0.0, "pmos_um": 0.0, "nmos": 0, "pmos": 0, "wire_ff": 0.0} for phase in PHASES}

    def walk(cell, nets, path):
        ports, body = subcircuits[cell]
        local = dict(zip(ports, nets))

        def net(name):
            return local.get(name, name if path == TOP else f"{path}.{name}")

        for words in body:
            kind = words[0][0].lower()
            if kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                model, nodes = nodes[-1], nodes[:-1]
                if model.startswith("sg13_lv_"):
                    gate = net(nodes[1])
                    if gate in loads:
                        sizes = {key.lower(): number(value) for key, value in (word.split("=") for word in words[1:] if "=" in word)}
                        device = model[len("sg13_lv_"):]
                        loads[gate][device + "_um"] += sizes["w"] * 1e6 * sizes.get("m", 1) * sizes["l"] * 1e6 / LENGTH_UM
                        loads[gate][device] += 1
                elif model in subcircuits and not (path == TOP and words[0] == GENERATOR):
                    walk(model, [net(node) for node in nodes], f"{path}.{words[0]}")
            elif kind == "c" and not (path == TOP and words[0].lower().startswith("cw_")):
                # Top-level wires are in the testbench already.
                for node in {net(words[1]), net(words[2])}:
                    if node in loads:
                        loads[node]["wire_ff"] += number(words[3]) * 1e15

    walk(TOP, subcircuits[TOP][0], TOP)
    return loads


def main():
    root = Path(__file__).resolve().parent.parent
    subcircuits = {}
    for path in sorted((root / "cells").glob("*.sp")) + sorted((root / "cells/levels").glob("*.sp")):
        read(path, subcircuits)
    for cell in sys.argv[1:] or DRAWN:
        extracted = root / "build/extracted" / f"{cell}.spice"
        if not extracted.exists():
            sys.exit(f"clock_loads: {extracted} is missing; run make draw and signoff extract signoff/mdac1.toml {cell}")
        read(extracted, subcircuits)
    print("phase  nmos_um (devices)  pmos_um (devices)  wire_ff  total_ff")
    for phase, load in count(subcircuits).items():
        total = load["nmos_um"] * GATE_FF_PER_UM["nmos"] + load["pmos_um"] * GATE_FF_PER_UM["pmos"] + load["wire_ff"]
        print(f"{phase:6} {load['nmos_um']:8.1f} ({load['nmos']:3d})     {load['pmos_um']:8.1f} ({load['pmos']:3d})"
              f"     {load['wire_ff']:6.1f}   {total:7.0f}")


if __name__ == "__main__":
    main()
