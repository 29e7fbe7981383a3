#!/usr/bin/env python3
"""Plots the output phase noise by source from a spectrum table of tonra-model jitter."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_runs import read_record, save_png  # noqa: E402

SOURCES = ["oscillator", "detector", "filter", "divider", "reference", "total"]
SOURCE = ("estimate: the event-driven model with sensitivities and device noise simulated on the schematic's "
          "transistors\n(ring, detector, buffer, divider stages and filter); the reference is an assumed source")


def read_table(path):
    title = None
    noise = []
    spurs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            if title is None:
                title = line[1:].strip()
            continue
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number in '{line}'")
        if words[0] == "noise" and len(values) == len(SOURCES) + 1:
            noise.append(values)
        elif words[0] == "spur" and len(values) == 2:
            spurs.append(values)
        else:
            raise SystemExit(f"{path}:{number}: unknown line '{line}'")
    if len(noise) < 2:
        raise SystemExit(f"{path}: fewer than two noise lines")
    return title or path.name, noise, spurs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="spectrum table (tonra-model jitter --spectrum)")
    parser.add_argument("image", type=Path, help="PNG to write")
    parser.add_argument("--run", type=Path, help="run folder of the model bench, with its run.txt")
    parser.add_argument("--text", type=Path, help="copy of the table to write, with the run named in it")
    arguments = parser.parse_args()
    if (arguments.run is None) != (arguments.text is None):
        raise SystemExit("error: --run and --text go together")

    title, noise, spurs = read_table(arguments.table)
    offsets = [row[0] for row in noise]
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    for index, name in enumerate(SOURCES, 1):
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1.2}
        label = "random total (estimate)" if name == "total" else f"{name} (estimate)"
        axes.semilogx(offsets, [row[index] for row in noise], label=label, **style)
    if spurs:
        axes.semilogx([row[0] for row in spurs], [row[1] for row in spurs], linestyle="none",
                      marker=".", color="grey", label="fractional spurs, noiseless run (dBc/Hz bins)")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(bottom=max(min(row[-1] for row in noise) - 40, -200))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"{title}\n{SOURCE}", fontsize=7)
    figure.tight_layout()
    save_png(figure, arguments.image, dpi=120)
    if arguments.text is not None:
        record = read_record(arguments.run)
        lines = arguments.table.read_text().splitlines()
        lines.insert(1, f"# written by tonra-model jitter --spectrum in {record['command']} (corner {record['corner']}, "
                        f"commit {record['commit']}, {record['date']}); an estimate from the model with "
                        f"sensitivities and device noise simulated on the schematic and an assumed reference source; "
                        f"{arguments.image.name} is made from it by scripts/plot_phase_noise.py")
        arguments.text.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
