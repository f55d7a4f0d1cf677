# ---------------------------------------------------------------------------
# mc_table.py    every die of the mismatch draws of make mc
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

FIGURES = ("code", "knee_code", "settle_cold_ns", "settle_hot_ns", "ring_cold_mv", "ring_hot_mv", "yield_pass")
SAMPLE  = re.compile(r"_sample_(\d+)$")
PRINTED = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class DrawError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading a draw
# ---------------------------------------------------------------------------
def read_sample(folder):
    """The yield figures of one sample's command log; a missing log or figure raises."""
    log = folder / "command.log"
    if not log.is_file():
        raise DrawError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise DrawError(f"{log}: '{line.strip()}' is no number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DrawError(f"{log} has no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def read_draw(run):
    """Every sample of one sign-off run folder of the settle bench, by sample number."""
    folders = sorted((int(SAMPLE.search(path.name)[1]), path)
                     for path in (pathlib.Path(run) / "spec/settle").glob("*_sample_*") if path.is_dir())
    if not folders:
        raise DrawError(f"{run} holds no sample of the settle bench")
    # another draw numbers its samples from another start (10001 for --seed 1)
    numbers = [number for number, _ in folders]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise DrawError(f"{run} lacks samples: it holds {numbers}")
    return {number: read_sample(path) for number, path in folders}


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def table(draws):
    """Markdown rows of every die and the count of failing dies; draws maps a label to read_draw's result."""
    lines = ["| Draw | Sample | Code | Knee | Settling at -20 C (ns) | Settling at 85 C (ns) | Passes |",
             "|---|---|---|---|---|---|---|"]
    failing = total = 0
    for label, samples in draws.items():
        for number, figures in samples.items():
            passes = figures["yield_pass"] == 1
            failing += not passes
            total += 1
            lines.append(f"| {label} | {number} | {figures['code']:.0f} | {figures['knee_code']:.0f} | "
                         f"{figures['settle_cold_ns']:.1f} | {figures['settle_hot_ns']:.1f} | {'yes' if passes else 'no'} |")
    return lines, failing, total


def main(runs):
    if not runs:
        raise DrawError("usage: mc_table.py RUN [RUN ...]")
    draws = {pathlib.Path(run).name: read_draw(run) for run in runs}
    lines, failing, total = table(draws)
    print("\n".join(lines))
    print(f"\n{failing} of {total} dies miss the settling row at -20 C or 85 C")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DrawError as error:
        print(f"mc_table: {error}", file=sys.stderr)
        sys.exit(1)
