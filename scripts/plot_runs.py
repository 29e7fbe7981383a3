"""Reading of the run records and bench files that the plot scripts share."""

import io
from pathlib import Path

from PIL import Image

RUN_KEYS = ("command", "corner", "commit", "date")
OPTIONAL_KEYS = ("nfrac",)


def fail(message):
    raise SystemExit(f"error: {message}")


def read_record(folder):
    """The run record that make plots writes beside a bench's run: command, corner, commit, date."""
    path = Path(folder) / "run.txt"
    if not path.is_file():
        fail(f"{path} is missing (make plots writes it after the run)")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or key not in RUN_KEYS + OPTIONAL_KEYS or not value.strip():
            fail(f"{path}:{number}: not a line of the run record: '{line}'")
        record[key] = value.strip()
    missing = [key for key in RUN_KEYS if key not in record]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    return record


def bench_folder(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        fail(f"{path} is missing: no {bench} bench at {corner} in {folder}")
    return path


def read_numbers(path, columns, comment="#"):
    """Rows of a whitespace table with exactly COLUMNS numbers each; comment lines are skipped."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith(comment):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(f"{path}:{number}: not a number in '{line}'")
        if len(values) != columns:
            fail(f"{path}:{number}: {len(values)} fields where {columns} are expected")
        rows.append(values)
    if not rows:
        fail(f"{path} holds no rows")
    return rows


def read_figures(path):
    """The 'name = number' lines of a bench file."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                fail(f"{path}: '{line}' is not a number")
    return figures


def read_wrdata(path, names):
    """Columns NAMES (and time) of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            fail(f"{path} does not start with a time column")
        wanted = ["time"] + list(names)
        missing = [name for name in wanted if name not in header]
        if missing:
            fail(f"{path} has no column {', '.join(missing)}")
        index = [header.index(name) for name in wanted]
        columns = [[] for _ in wanted]
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(header):
                fail(f"{path}:{number}: {len(words)} fields where {len(header)} are expected")
            try:
                for column, position in zip(columns, index):
                    column.append(float(words[position]))
            except ValueError:
                fail(f"{path}:{number}: not a number")
    if len(columns[0]) < 2:
        fail(f"{path} holds fewer than two time points")
    return columns


def run_line(record):
    return f"`{record['command']}` (corner {record['corner']}, commit {record['commit']}, {record['date']})"


def save_png(figure, path, dpi=100):
    """Writes FIGURE as a PNG of 128 colours, which keeps a line plot near a quarter of its RGBA size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
