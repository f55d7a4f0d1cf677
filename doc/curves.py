# ---------------------------------------------------------------------------
# curves.py    common settings of the datasheet curves
# ---------------------------------------------------------------------------
import argparse
import csv
import io
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
LARGEST_BYTES = 60_000
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class CurveError(ValueError):
    pass


def arguments(description, source_help):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("source", help=source_help)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", help="words naming the run, printed under the curve (default: the path given)")
    return parser.parse_args()


def run_label(label, source):
    return label or str(pathlib.Path(source).resolve())


def figure(**options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(drawn, output, label):
    """Write the PNG with the run's caption line, after checking its size."""
    caption = textwrap.fill(f"Run: {label}", 120)
    lines = caption.count("\n") + 1
    drawn.text(0.01, 0.01, caption, fontsize=6.5, color="0.25", va="bottom", ha="left")
    drawn.tight_layout(rect=(0, 0.025 * lines + 0.01, 1, 1))
    buffer = io.BytesIO()
    drawn.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(drawn)

    # a 256-colour palette keeps a curve near a third of its RGBA size
    packed = io.BytesIO()
    Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(packed, format="png", optimize=True)
    data = packed.getvalue()
    if len(data) > LARGEST_BYTES:
        raise CurveError(f"the PNG would take {len(data)} bytes, over {LARGEST_BYTES}")
    pathlib.Path(output).write_bytes(data)


def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def read_values(folder, row):
    """(where, value) of one row in the run's spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    found = []
    for entry in csv.DictReader(lines):
        if entry.get("row") == row:
            try:
                found.append((entry["where"], float(entry["value"])))
            except (TypeError, ValueError):
                raise CurveError(f"{path} gives {row} a value that is not a number") from None
    return found


def main(draw, description, source_help):
    """Run draw(source, output, label) from the command line; any input fault exits non-zero."""
    options = arguments(description, source_help)
    try:
        draw(options.source, options.output, run_label(options.label, options.source))
    except (CurveError, ValueError, OSError) as error:
        sys.exit(f"{pathlib.Path(sys.argv[0]).name}: {error}")
