#!/usr/bin/env python3
"""Plots the oscillator's tuning curves, every band at each corner, and band 8 at vpre at every coarse code,
from the model bench's band scans."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_runs import bench_folder, fail, read_numbers, read_record, run_line, save_png  # noqa: E402

BANDS = 16
CODES = 4
COARSE_BAND = 8
RANGE_GHZ = (4.0, 4.8)


def read_coarse(path, lines):
    codes = [words for words in lines if words[0] == "coarse_code"]
    if not codes:
        fail(f"{path}: no 'coarse_code' line")
    if len(codes) > 1 or len(codes[0]) != 2 or codes[0][1] not in [str(code) for code in range(CODES)]:
        fail(f"{path}: the coarse_code line is not one code 0 to {CODES - 1}")
    in_use = int(codes[0][1])

    points = {}
    for words in lines:
        if words[0] != "coarse":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            code, band = int(words[1]), int(words[2])
            vctrl, frequency = float(words[3]), float(words[4])
        except ValueError:
            fail(f"{path}: '{' '.join(words)}' is not 'coarse CODE BAND VCTRL HZ'")
        if not 0 <= code < CODES or not 0 <= band < BANDS or not frequency > 0:
            fail(f"{path}: '{' '.join(words)}' has a code, band or frequency out of range")
        if (code, band) in points:
            fail(f"{path}: two coarse points for code {code} at band {band}")
        points[code, band] = (vctrl, frequency * 1e-9)

    missing = [str(code) for code in range(CODES) if (code, COARSE_BAND) not in points]
    if missing:
        fail(f"{path}: no coarse point at band {COARSE_BAND} for code {', '.join(missing)}")
    band_points = [points[code, COARSE_BAND] for code in range(CODES)]
    if max(p[0] for p in band_points) - min(p[0] for p in band_points) > 1e-3:
        fail(f"{path}: the coarse points at band {COARSE_BAND} differ in vctrl")
    return in_use, band_points


def read_params(path):
    if not path.is_file():
        fail(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [words for words in lines if words]
    params = {}
    for words in lines:
        if words[0] in ("corner", "vdd", "temp", "window"):
            params[words[0]] = words[1:]
    for key, count in (("corner", 1), ("vdd", 1), ("temp", 1), ("window", 2)):
        if len(params.get(key, [])) != count:
            fail(f"{path}: no '{key}' line")
    try:
        low, high = (float(value) for value in params["window"])
        vdd = float(params["vdd"][0])
        temp = float(params["temp"][0])
    except ValueError:
        fail(f"{path}: the vdd, temp or window line is not numeric")
    if not low < high:
        fail(f"{path}: the window {low} to {high} V is empty")
    in_use, coarse = read_coarse(path, lines)
    return {"corner": params["corner"][0], "vdd": vdd, "temp": temp, "window": (low, high),
            "in_use": in_use, "coarse": coarse}


def read_corner(folder):
    record = read_record(folder)
    corner = record["corner"]
    bench = bench_folder(folder, "model", corner)
    params = read_params(bench / "tonra.params")
    if params["corner"] != corner:
        fail(f"{bench}: the parameters are of corner {params['corner']}, the run record says {corner}")

    # band_table.txt: band vctrl_v frequency_hz vs_v, one line a point
    bands = {}
    for band, vctrl, frequency, _ in read_numbers(bench / "band_table.txt", 4):
        if band != int(band) or not 0 <= band < BANDS:
            fail(f"{bench}/band_table.txt: band {band} is not 0 to {BANDS - 1}")
        bands.setdefault(int(band), []).append((vctrl, frequency * 1e-9))
    for band in range(BANDS):
        points = bands.get(band, [])
        if len(points) < 2:
            fail(f"{bench}/band_table.txt: band {band} has {len(points)} points, at least 2 are needed")
        points.sort()
        if any(a[0] == b[0] for a, b in zip(points, points[1:])):
            fail(f"{bench}/band_table.txt: band {band} has two points at one vctrl")
    return dict(params, record=record, bands=bands)


def draw(corners, image):
    figure, panels = plt.subplots(1, len(corners), figsize=(11, 4.6), sharey=True)
    if len(corners) == 1:
        panels = [panels]
    colours = plt.get_cmap("viridis")
    for axes, data in zip(panels, corners):
        low, high = data["window"]
        axes.axvspan(low, high, color="0.93", zorder=0, label="usable vctrl window")
        for edge in (low, high):
            axes.axvline(edge, color="0.5", linewidth=0.8, linestyle=":")
        for limit in RANGE_GHZ:
            axes.axhline(limit, color="firebrick", linewidth=0.9, linestyle="--")
        for band in range(BANDS):
            points = data["bands"][band]
            axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", markersize=3,
                      linewidth=1.0, color=colours(0.85 * band / (BANDS - 1)))
            axes.annotate(str(band), points[0], xytext=(-3, 0), textcoords="offset points",
                          ha="right", va="center", fontsize=5.5)
        for code, (vctrl, frequency) in enumerate(data["coarse"]):
            in_use = code == data["in_use"]
            axes.plot(vctrl, frequency, marker="o", markersize=4, linestyle="none", color="black",
                      markerfacecolor="black" if in_use else "white", zorder=3,
                      label=f"band {COARSE_BAND} at vpre by coarse code (filled: in use)" if in_use else None)
            axes.annotate(str(code), (vctrl, frequency), xytext=(4, 0), textcoords="offset points",
                          va="center", fontsize=6.5, fontweight="bold" if in_use else "normal")
        axes.set_xlim(low - 0.045, high + 0.03)
        axes.set_title(f"{data['corner']}, {data['vdd']:.3f} V, {data['temp']:g} °C, code {data['in_use']}",
                       fontsize=9)
        axes.set_xlabel("vctrl (V)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("oscillator frequency at ck (GHz)")
    for limit in RANGE_GHZ:
        panels[-1].annotate(f"{limit:.1f} GHz", (1, limit), xycoords=("axes fraction", "data"),
                            xytext=(2, 0), textcoords="offset points", va="center", fontsize=7,
                            color="firebrick")
    panels[0].legend(loc="lower left", fontsize=7)
    figure.suptitle("Oscillator tuning curves, bands 0 to 15 (ring, buffer, driver and clock loads on transistors; "
                    "schematic with the stated wire loads)", fontsize=9)
    figure.tight_layout()
    save_png(figure, image)


def table_text(corners, image, script):
    lines = [
        f"# written by {script} from the model bench's band scans; {image.name} is plotted from the same files",
        "",
        f"Oscillator tuning curves of {image.name}. The frequencies come from the schematic with the stated wire",
        "loads, not from the model: the model bench's band decks (one a band) run the ring, its buffer, the",
        "divider's and counter's clock gates and the driver into the sampling load on transistors, with vbpv",
        "held at the bias's operating point, and measure ck over 1 ns at five vctrl points across the usable",
        "window. Band 8 is also run at vpre at each coarse code in the same way. The range and overlap rows",
        "of the datasheet come from the vco bench instead, whose decks carry their own clock loads and whose",
        "range rows take the worse of the matched bias and the extreme mismatch seeds, so the ends of these",
        "curves are not those rows.",
        "",
        "Runs:",
        "",
    ]
    for data in corners:
        lines.append(f"- {run_line(data['record'])}, {data['vdd']:.3f} V, {data['temp']:g} C, "
                     f"usable window {data['window'][0]:.4f} to {data['window'][1]:.4f} V")
    for data in corners:
        points = [p[0] for p in data["bands"][0]]
        lines += ["", f"Frequency (GHz) at {data['corner']}, by band and vctrl (V):", ""]
        lines.append("| band | " + " | ".join(f"{v:.4f}" for v in points) + " |")
        lines.append("|---" * (len(points) + 1) + "|")
        for band in range(BANDS):
            row = data["bands"][band]
            if [p[0] for p in row] != points:
                fail(f"corner {data['corner']}: band {band} was scanned at other vctrl points than band 0")
            lines.append(f"| {band} | " + " | ".join(f"{p[1]:.4f}" for p in row) + " |")

        in_use = data["in_use"]
        reference = data["coarse"][in_use][1]
        lines += ["", f"Band {COARSE_BAND} at vpre ({data['coarse'][in_use][0]:.4f} V) at {data['corner']}, "
                  "by coarse code:", ""]
        lines += ["| code | GHz | ratio to code in use |", "|---|---|---|"]
        for code, (_, frequency) in enumerate(data["coarse"]):
            mark = " (in use)" if code == in_use else ""
            lines.append(f"| {code}{mark} | {frequency:.4f} | {frequency / reference:.3f} |")
        lines += ["", f"The band table above is at code {in_use}, which the calibration picks at "
                  f"{data['corner']}, and the other codes move every band by about their ratio at band {COARSE_BAND}."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the model bench, one a corner")
    parser.add_argument("--image", type=Path, required=True, help="PNG to write")
    parser.add_argument("--text", type=Path, required=True, help="text file to write beside it")
    arguments = parser.parse_args()

    corners = [read_corner(folder) for folder in arguments.runs]
    names = [data["corner"] for data in corners]
    if len(set(names)) != len(names):
        fail(f"a corner is given twice: {' '.join(names)}")
    text = table_text(corners, arguments.image, "scripts/plot_tuning.py")
    draw(corners, arguments.image)
    arguments.text.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
