import os
import subprocess
import sys
from pathlib import Path

from bedra import blocks

CASES = 40


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    values = blocks.parameters(folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    blocks.write(folder / "model_params.json", values)
    for cell, figures in values["cells"].items():
        for region, gain in figures["gain"].items():
            print(f"{cell}_gain_{region} = {gain:.6f}")
        print(f"{cell}_tau_ns = {figures['tau_s'] * 1e9:.4f}")
        print(f"{cell}_ota_noise_uv = {figures['ota_noise_v'] * 1e6:.3f}")
    print(f"comparator_offset_mv = {values['comparator']['offset_v'] * 1e3:.3f}")
    print(f"comparator_cm_shift = {values['comparator']['cm_shift_v_per_v']:.4f}")
    print(f"input_thd_dbc = {values['input_network']['thd_dbc']:.2f}")
    sys.stdout.flush()

    done = subprocess.run([sys.executable, "-m", "bedra.model", str(folder / "model_params.json"), "--cases", str(CASES)])
    if done.returncode:
        raise blocks.SimulationError(f"the error model exited with {done.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
