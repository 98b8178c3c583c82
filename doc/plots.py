import argparse
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bedra import blocks, converter, spectrum  # noqa: E402

FULL_SCALE_POWER = (spectrum.FULL_SCALE_CODES / 2) ** 2 / 2  # full-scale sine, in codes squared
SETTLE_TIME = 40e-9
BAND_PCT = 0.05
SCRATCH = ROOT / "build" / "plots" / "settling_rerun"
WAVES = "settling.txt"
FIGURES = ["amplify_start", "residue_final", "settle_error_pct"]
SHOWN = 120e-9  # of the 400 ns phase; the title holds the largest error over all of it


class PlotError(RuntimeError):
    pass


# SPECTRUM

def plot_spectrum(codes_file, picture):
    first, every = spectrum.read_codes(codes_file)
    if len(every) < converter.POINTS:
        raise PlotError(f"{codes_file} holds {len(every)} codes, fewer than the {converter.POINTS}-point record")
    record = every[-converter.POINTS:]
    sndr = spectrum.sndr_db(record, converter.CYCLES)
    bins = spectrum.power_spectrum(record)
    frequency_mhz = np.arange(len(bins)) / (converter.POINTS * converter.PERIOD) / 1e6
    level = 10 * np.log10(np.maximum(bins, 1e-12) / FULL_SCALE_POWER)

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.vlines(frequency_mhz[1:], -120, level[1:], color="tab:blue", linewidth=2)
    axes.plot(frequency_mhz[1:], level[1:], "o", color="tab:blue", markersize=3)
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, frequency_mhz[-1] + 0.1)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    last = first + len(every) - 1
    # signoff runs the converter in a folder named after the corner
    axes.set_title(f"Output spectrum at {Path(codes_file).parent.name}, cycles {last - converter.POINTS + 1} to {last}: "
                   f"SNDR {sndr:.2f} dB, ENOB {spectrum.enob(sndr):.2f} bit", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"{picture}: {converter.POINTS} codes from {codes_file}, SNDR {sndr:.3f} dB")


# SETTLING

def find_deck(run_folder):
    decks = sorted(Path(run_folder).rglob("stage1_settling/*/run.sp"))
    if len(decks) != 1:
        raise PlotError(f"expected one stage1_settling deck under {run_folder}, found {len(decks)}")
    spiceinit = Path(run_folder) / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise PlotError(f"{spiceinit} is missing, and without it ngspice knows no sg13_lv model")
    return decks[0], spiceinit


def with_wrdata(text):
    lines = text.splitlines()
    runs = [number for number, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise PlotError(f"expected one tran line in the deck, found {len(runs)}")
    lines.insert(runs[0] + 1, f"wrdata {WAVES} v(r1p) v(r1n) v(ph2)")
    return "\n".join(lines) + "\n"


def rerun(deck, spiceinit):
    if SCRATCH.exists():
        shutil.rmtree(SCRATCH)
    shutil.copytree(deck.parent, SCRATCH, ignore=shutil.ignore_patterns("*.log", "*.log.cmd"))
    shutil.copy(spiceinit, SCRATCH / ".spiceinit")
    try:
        values, _ = blocks.simulate(SCRATCH, deck.stem, with_wrdata(deck.read_text()))
        figures = dict(zip(FIGURES, blocks.wanted(values, FIGURES, deck.name)))
    except blocks.SimulationError as error:
        raise PlotError(str(error)) from None

    # wrdata writes a time column before every vector
    try:
        table = np.loadtxt(SCRATCH / WAVES)
    except (OSError, ValueError) as error:
        raise PlotError(f"can't read {SCRATCH / WAVES}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 6:
        raise PlotError(f"{SCRATCH / WAVES} holds {table.shape} values, not three vectors")
    return table[:, 0], table[:, 1] - table[:, 3], figures


def plot_settling(run_folder, picture):
    deck, spiceinit = find_deck(run_folder)
    time, residue, figures = rerun(deck, spiceinit)
    start, final = figures["amplify_start"], figures["residue_final"]
    shown = (time >= start - 5e-9) & (time <= start + SHOWN)
    since_ns = (time[shown] - start) * 1e9
    error_pct = (residue[shown] - final) / converter.VREF * 100

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[1, 1.3])
    upper.plot(since_ns, residue[shown], color="tab:blue", linewidth=1)
    upper.axhline(final, color="gray", linewidth=0.8, linestyle=":")
    upper.set_ylabel("Residue (V)")
    upper.set_title(f"Stage-1 residue at {deck.parent.name}, full-scale negative then positive\n"
                    f"largest error after 40 ns: {figures['settle_error_pct']:.4f}% of Vref", fontsize=10)

    lower.fill_between([since_ns[0], since_ns[-1]], -BAND_PCT, BAND_PCT, color="tab:green", alpha=0.2,
                       label=f"+/-{BAND_PCT}% of Vref")
    lower.plot(since_ns, error_pct, color="tab:blue", linewidth=1, label="residue less final value")
    lower.axvline(SETTLE_TIME * 1e9, color="tab:red", linewidth=1, linestyle="--", label="40 ns")
    lower.set_ylim(-4 * BAND_PCT, 4 * BAND_PCT)
    lower.set_ylabel("Error (% of Vref)")
    lower.set_xlabel("Time from the start of amplification (ns)")
    lower.legend(fontsize=8, loc="upper right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"{picture}: rerun of {deck} in {SCRATCH}, settle_error_pct {figures['settle_error_pct']:.4g}")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)
    spectrum_command = commands.add_parser("spectrum", help="output spectrum from a converter codes file")
    spectrum_command.add_argument("codes_file")
    spectrum_command.add_argument("picture")
    settling_command = commands.add_parser("settling", help="stage-1 residue from a stage1_settling run folder")
    settling_command.add_argument("run_folder")
    settling_command.add_argument("picture")
    arguments = parser.parse_args()

    if arguments.command == "spectrum":
        plot_spectrum(arguments.codes_file, arguments.picture)
    else:
        plot_settling(arguments.run_folder, arguments.picture)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, spectrum.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
