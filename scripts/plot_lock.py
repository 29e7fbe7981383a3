#!/usr/bin/env python3
"""Plots the loop bench's settling run and ten-cycle run, each against the model, from its run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_runs import (bench_folder, fail, read_figures, read_numbers, read_record, read_wrdata,  # noqa: E402
                       run_line, save_png)

TREF_NS = 2.0
SETTLING_SOURCE = ("bias, detector-interpolator, unity-gain buffer and filter on transistors;\n"
                   "oscillator and divider behavioural, fitted in the same bench run")
TEN_SOURCE = "every block of the analog top on transistors, {:g} FinFETs"
SHOWN_BEFORE = 10


def read_trace(path, times=None):
    """Phase error in ps by cycle; TIMES, when given, gets each cycle's reference edge in ns."""
    rows = read_numbers(path, 3)
    cycles = [int(row[0]) for row in rows]
    if any(cycle != row[0] for cycle, row in zip(cycles, rows)):
        fail(f"{path}: a cycle number is not whole")
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        fail(f"{path}: the cycles do not follow one another")
    if times is not None:
        times.update({cycle: row[1] * 1e9 for cycle, row in zip(cycles, rows)})
    return {cycle: row[2] * 1e12 for cycle, row in zip(cycles, rows)}


def step_pair(model_path, run_path, compare_path, step_ps):
    """Both traces less their own mean over the baseline, as the bench's comparison takes them.

    The baseline is the number of cycles before the first compared one. The comparison file gives
    how many cycles it compared and its largest gap, which the traces here must reproduce.
    """
    model = read_trace(model_path)
    times = {}
    run = read_trace(run_path, times)
    figures = read_figures(compare_path)
    for name in ("agreement_pct", "worst_cycle", "cycles"):
        if name not in figures:
            fail(f"{compare_path} has no {name}")
    shared = sorted(set(model) & set(run))
    compared = int(figures["cycles"])
    if not shared or shared[0] != 0 or compared < 1 or compared > len(shared):
        fail(f"{compare_path}: {compared} compared cycles do not fit the traces {model_path} and {run_path}")
    baseline = shared[-1] + 1 - compared
    if baseline < 1:
        fail(f"{compare_path}: no baseline cycle before the {compared} compared ones")
    model_mean = sum(model[k] for k in range(baseline)) / baseline
    run_mean = sum(run[k] for k in range(baseline)) / baseline
    model_steps = {k - baseline: value - model_mean for k, value in model.items()}
    run_steps = {k - baseline: value - run_mean for k, value in run.items()}

    gaps = {k: abs(model_steps[k] - run_steps[k]) / abs(step_ps) * 100 for k in range(0, compared)}
    worst = max(gaps, key=gaps.get)
    if abs(gaps[worst] - figures["agreement_pct"]) > 0.01 + 1e-4 * figures["agreement_pct"]:
        fail(f"{compare_path}: agreement {figures['agreement_pct']} % is not the {gaps[worst]:.3f} % "
             f"of the traces with a baseline of {baseline} cycles")
    return {"model": model_steps, "run": run_steps, "baseline": baseline, "agreement": figures["agreement_pct"],
            "worst": worst, "first_edge": times[baseline]}


def read_step_time(path):
    if not path.is_file():
        fail(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "step":
            try:
                return float(words[1]) * 1e9
            except ValueError:
                break
    fail(f"{path} has no 'step TIME' line")


def read_settled(path):
    """The time of the settling run's last check, the end of its lock window."""
    if not path.is_file():
        fail(f"{path} is missing")
    checks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 4 or words[0] != "settling":
                raise ValueError
            checks.append(float(words[1]) * 1e9)
        except ValueError:
            fail(f"{path}:{number}: not a 'settling TIME EARLY LATE' line")
    if not checks:
        fail(f"{path} holds no check")
    return checks[-1]


def read_bench_figures(log):
    """The figures that the loop bench printed, from its output in its run folder."""
    figures = read_figures(log)
    wanted = ("step_ps", "freq_error_khz", "phase_error_ps", "settle_ns", "agreement_pct", "ten_step_ps",
              "ten_agreement_pct", "ten_correction_pct", "band", "gain_code", "locked_c1_v",
              "ten_vctrl_v", "ten_ring_offset_mhz", "ten_baseline_phase_ps", "ten_baseline_drift_ps",
              "ten_model_lock_cycles", "ten_model_rest_cycles", "finfet_devices")
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail(f"{log} has no {', '.join(missing)}")
    return figures


def control_panel(axes, time, vctrl, zero):
    axes.plot(time, vctrl, linewidth=0.4, color="tab:blue", label="vctrl")
    axes.plot(time, zero, linewidth=1.2, color="tab:orange", label="C1 (the filter's zero node)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(time[0], time[-1])
    # room below the traces for the legend
    low, high = min(vctrl + zero), max(vctrl + zero)
    axes.set_ylim(low - 0.4 * (high - low), high + 0.05 * (high - low))
    axes.grid(True, linewidth=0.3)


def phase_panel(axes, pair, run_label, step_ps, first=None):
    run = pair["run"]
    model = pair["model"]
    cycles = sorted(k for k in run if first is None or k >= first)
    axes.axhline(step_ps, color="0.6", linewidth=0.8, linestyle=":")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.plot(cycles, [run[k] for k in cycles], marker="o", markersize=2.5, linewidth=1.0, label=run_label)
    shown = [k for k in sorted(model) if cycles[0] <= k <= cycles[-1]]
    axes.plot(shown, [model[k] for k in shown], marker="x", markersize=3, linewidth=1.0,
              label="model from the same state and step")
    axes.axvline(-0.5, color="firebrick", linewidth=0.8, linestyle="--", label=f"{step_ps:g} ps step")
    axes.annotate(f"largest gap {pair['agreement']:.2f} % of the step (cycle {pair['worst']})", (0.99, 0.95),
                  xycoords="axes fraction", ha="right", va="top", fontsize=7)
    axes.set_xlabel("reference cycle from the step (2 ns each)")
    axes.set_ylabel("phase error less its baseline mean (ps)")
    axes.set_xlim(cycles[0] - 0.5, cycles[-1] + 0.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1, 0.9))


def lock_figure(bench, wave, columns, traces, figures):
    """The two panels of a run: vctrl and C1 from its waveform, and the per-cycle pair of its traces."""
    time, vctrl, zero = read_wrdata(bench / wave, columns)
    pair = step_pair(*(bench / name for name in traces), figures["step_ps"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6.4))
    control_panel(top, [t * 1e9 for t in time], vctrl, zero)
    return figure, top, bottom, pair


def finish(figure, top, bottom, pair, run_label, title, image, figures, first=None):
    top.legend(fontsize=7, loc="lower center", ncol=2)
    phase_panel(bottom, pair, run_label, figures["step_ps"], first)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save_png(figure, image)


def settling_plot(bench, figures, image, point):
    step = read_step_time(bench / "settle.step.txt")
    settled = read_settled(bench / "settle.settling.txt")
    figure, top, bottom, pair = lock_figure(bench, "settle.txt", ["v(vctrl)", "v(xlpf.zero)"],
                                            ["model_trace.txt", "settle_trace.txt", "compare.txt"], figures)
    top.axvline(step, color="firebrick", linewidth=0.8, linestyle="--", label="reference moves (step)")
    top.axvspan(settled - 40 * TREF_NS, settled, color="0.9", zorder=0, label="last 40 cycles (lock figures)")
    top.set_title("vctrl and C1 from the preset to the run's end", fontsize=8)
    bottom.set_title(f"per-cycle phase error, baseline of {pair['baseline']} cycles before the step "
                     f"(the last {SHOWN_BEFORE} shown)", fontsize=8)
    finish(figure, top, bottom, pair, "settling run",
           f"Lock transient at {point}, band {figures['band']:g}, gain code {figures['gain_code']:g}: "
           f"settling run\n({SETTLING_SOURCE})", image, figures, first=-SHOWN_BEFORE)
    pair.update(step=step, settled=settled)
    return pair


def ten_cycle_plot(bench, figures, image, point):
    start = read_step_time(bench / "ten.step.txt")
    figure, top, bottom, pair = lock_figure(bench, "ten.txt", ["v(xtonra.vctrl)", "v(xtonra.xlpf.zero)"],
                                            ["model_ten_trace.txt", "ten_trace.txt", "ten_compare.txt"], figures)
    top.axvline(start, color="0.3", linewidth=0.8, linestyle=":", label="reference starts")
    top.axvline(pair["first_edge"], color="firebrick", linewidth=0.8, linestyle="--",
                label="first reference edge after the step")
    top.set_title("vctrl and C1 from the operating point to the run's end", fontsize=8)
    bottom.set_title(f"per-cycle phase error, {pair['baseline']} baseline cycles, the step and the cycles after it",
                     fontsize=8)
    finish(figure, top, bottom, pair, "whole transistor loop",
           f"Lock transient at {point}, band {figures['band']:g}, gain code {figures['gain_code']:g}: "
           f"ten-cycle run\n({TEN_SOURCE.format(figures['finfet_devices'])})", image, figures)
    return pair


def settling_text(record, figures, pair, image, point):
    return "\n".join([
        f"# written by scripts/plot_lock.py from the loop bench's run folder; {image.name} is plotted from it",
        "",
        f"Settling run of the loop bench at {point}, from {run_line(record)}.",
        "It is a schematic run with the stated wire loads. The bias, detector-interpolator, unity-gain buffer",
        "and filter are on transistors, and the oscillator and divider are behavioural, fitted in the same",
        "bench run. The second trace comes from the event-driven model, run from the same preset and lock",
        "cycles and given the same step. Each trace is taken less its own mean over the baseline cycles.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| band, gain code | {figures['band']:g}, {figures['gain_code']:g} |",
        f"| step (ps), reference moved at (ns) | {figures['step_ps']:g}, {pair['step']:.2f} |",
        f"| settle_ns after the step | {figures['settle_ns']:g} |",
        f"| freq_error_khz, phase_error_ps (last 40 cycles) | {figures['freq_error_khz']:g}, "
        f"{figures['phase_error_ps']:g} |",
        f"| agreement_pct, at cycle from the step ({pair['baseline']} baseline cycles) | {pair['agreement']:g}, "
        f"{pair['worst']} |",
        "",
    ])


def ten_cycle_text(record, figures, pair, image, point):
    lines = [
        f"# written by scripts/plot_lock.py from the loop bench's run folder; {image.name} is plotted from it",
        "",
        f"Ten-cycle run of the loop bench at {point}, from {run_line(record)}.",
        "It is a schematic run with the stated wire loads and every block of the analog top on transistors,",
        f"started from an operating point in the locked configuration at the whole top's own locked vctrl",
        f"({figures['ten_vctrl_v']:g} V). A short run of the same deck with vctrl clamped at the settling run's",
        f"locked C1 ({figures['locked_c1_v']:g} V) found the ring {figures['ten_ring_offset_mhz']:.2f} MHz off the band table there.",
        "vctrl is clamped until the first reference cycle, which starts at the settling run's locked phase.",
        "The second trace comes from the event-driven model at its own locked C1, the settling run's, from the",
        "same band, gain "
        f"code and modulator state ({figures['ten_model_lock_cycles']:g} lock cycles and "
        f"{figures['ten_model_rest_cycles']:g} more, whole patterns of the word),",
        "given the same step. Each trace is taken less its own mean over the baseline cycles.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| ten_baseline_phase_ps, ten_baseline_drift_ps (ps a cycle) | {figures['ten_baseline_phase_ps']:.2f}, "
        f"{figures['ten_baseline_drift_ps']:.3f} |",
        f"| ten_step_ps | {figures['ten_step_ps']:g} |",
        f"| ten_agreement_pct, at cycle from the step | {pair['agreement']:g}, {pair['worst']} |",
        f"| ten_correction_pct | {figures['ten_correction_pct']:g} |",
        "",
        "Phase error less each trace's baseline mean (ps):",
        "",
        "| cycle from the step | transistors | model |",
        "|---|---|---|",
    ]
    for cycle in sorted(pair["run"]):
        model = pair["model"].get(cycle)
        lines.append(f"| {cycle} | {pair['run'][cycle]:.2f} | {'' if model is None else f'{model:.2f}'} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the loop bench at tt (with its run.txt)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNGs and their text files")
    arguments = parser.parse_args()

    record = read_record(arguments.run)
    bench = bench_folder(arguments.run, "loop", record["corner"])
    figures = read_bench_figures(bench / "command.log")
    settling_image = arguments.out / "lock_settling.png"
    ten_image = arguments.out / "lock_ten_cycle.png"
    if "nfrac" not in record:
        fail(f"{arguments.run}/run.txt has no nfrac")
    point = f"{record['corner']}, NFRAC {record['nfrac']}"
    settling = settling_plot(bench, figures, settling_image, point)
    ten = ten_cycle_plot(bench, figures, ten_image, point)
    settling_image.with_suffix(".txt").write_text(settling_text(record, figures, settling, settling_image, point))
    ten_image.with_suffix(".txt").write_text(ten_cycle_text(record, figures, ten, ten_image, point))
    return 0


if __name__ == "__main__":
    sys.exit(main())
