"""Merge the fingers of each transistor in a Magic extraction into one multi-finger instance.

Magic writes every gate finger as a device of its own, which multiplied the transistors of mdac1_amp from 15 to
212 and doubled the time of a stage-1 testbench. Fingers with the same model, length, gate, bulk and pair of
diffusion nets are one device: widths, junction areas and perimeters add up and ng counts the fingers. The
capacitors, MIM capacitors and resistors are kept as extracted.
"""
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
PASSIVE = re.compile(r"^X\S+(\s+\S+){2,3}\s+(cap_cmim|rppd|rhigh|rsil)\s")
SIZE = re.compile(r"(\w+)=(\S+)")
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}
JUNCTIONS = {"ad": "as", "pd": "ps"}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pufnm]?)", text)
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def merge(lines):
    devices, order, rest = {}, [], []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            if line.startswith("X") and not PASSIVE.match(line):
                raise NetlistError(f"can't read the device line {line!r}")
            rest.append(line)
            continue
        name, drain, gate, source, bulk, model, sizes = match.groups()
        sizes = {key: number(value) for key, value in SIZE.findall(sizes)}
        if set(sizes) < {"w", "l", "ad", "as", "pd", "ps"}:
            raise NetlistError(f"{name} lacks a size: {line!r}")
        # A netlist merged before would come out with one finger a device.
        if "ng" in sizes:
            raise NetlistError(f"{name} has its fingers counted already: {line!r}")
        key = (model, sizes["l"], gate, bulk, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        merged = devices[key]
        merged["w"] += sizes["w"]
        merged["ng"] += 1
        flipped = drain != merged["drain"]
        for drain_side, source_side in JUNCTIONS.items():
            merged[drain_side] += sizes[source_side if flipped else drain_side]
            merged[source_side] += sizes[drain_side if flipped else source_side]

    body = []
    for key in order:
        model, length, gate, bulk, _ = key
        device = devices[key]
        body.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                    f"w={device['w'] * 1e6:.6g}u l={length * 1e6:.6g}u ng={device['ng']} "
                    f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
                    f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u pre_layout=0")
    ends = next((n for n, line in enumerate(rest) if line.startswith(".ends")), None)
    if ends is None:
        raise NetlistError("no .ends line")
    return rest[:ends] + body + rest[ends:], len(order)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"can't read {source}: {error.strerror}") from None
    merged, count = merge(lines)
    note = f"* fingers merged by layout/merge_fingers.py from {source}"
    target.write_text("\n".join([note, *merged]) + "\n")
    print(f"{target}: {count} devices from the fingers of {source}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
