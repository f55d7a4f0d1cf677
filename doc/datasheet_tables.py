# ---------------------------------------------------------------------------
# datasheet_tables.py    datasheet rows, corners and curves from a run
# ---------------------------------------------------------------------------
import csv
import fnmatch
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

CONFIG = ROOT / "signoff" / "tolmer_iq.toml"
PENDING = ROOT / "signoff" / "pending"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.M)
TRIM_LINE = re.compile(r"^# trim: knee at code (\d+), code (\d+) at (\S+)$", re.M)
TRIM_CODE = re.compile(r"^vtrim(\d)\s+\S+\s+\S+\s+(\S+)", re.M | re.I)
REASON_WORDS = 16

# where a row's figure comes from, by bench, where the netlist column does not say it
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "controller layout (OpenROAD)"}
MIXED_SOURCES = {"modulator.agree_db": "model and schematic"}


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def configuration(path=CONFIG):
    """The configuration's name, corners and [[spec]] rows, the included file's first."""
    try:
        own = tomllib.loads(pathlib.Path(path).read_text())
        included = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TableError(f"cannot read the configuration {path}: {error}") from None
    name = own.get("name", pathlib.Path(path).stem)
    corners = [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])]
    return name, corners, included.get("spec", []) + own.get("spec", [])


def pending_reasons(path=PENDING):
    """{key: reason} of every entry in signoff/pending."""
    reasons = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def run_values(folder):
    """{row: [(where, value, unit, netlist)]} from the run's spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    found = {}
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
        raise TableError(f"{path} lacks the columns row, where, value, unit and netlist")
    for entry in reader:
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path} gives {entry['row']} at {entry['where']} a value that is not a number") from None
        found.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    return found


def run_report(folder):
    """The verdict and {row: status} of the specification check in report.json."""
    path = pathlib.Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not report.get("verdict"):
        raise TableError(f"{path} holds no verdict")
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return report["verdict"], {item["name"]: item.get("status") for item in items}


def printed(path):
    """{name: value} of every 'name = number' line of a bench log; a repeated name keeps its last value."""
    figures = {}
    for name, word in FIGURE_LINE.findall(pathlib.Path(path).read_text()):
        try:
            figures[name] = float(word)
        except ValueError:
            raise TableError(f"{path} prints {name} = {word}, which is not a number") from None
    return figures


def bench_logs(folder, corners):
    """{bench: {corner: figures}} of the corner runs (not the samples) in the run folder."""
    spec = pathlib.Path(folder) / "spec"
    logs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in corners:
            for name in ("command.log", "run.log"):
                if (bench / corner / name).exists():
                    logs.setdefault(bench.name, {})[corner] = printed(bench / corner / name)
    return logs


# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------
def shown(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def first_words(reason, count=REASON_WORDS):
    """The reason's first clause (a comma or semicolon inside parentheses does not end it), at most count words."""
    kept, depth = [], 0
    for word in reason.split():
        depth += word.count("(") - word.count(")")
        kept.append(word)
        if len(kept) == count or depth <= 0 and word[-1] in ",;:":
            break
    while kept and kept[-1].count("(") > kept[-1].count(")"):
        kept.pop()
    text = " ".join(kept)
    if text.count("(") > text.count(")"):
        text = text[:text.rfind("(")].rstrip()
    shortened = len(kept) < len(reason.split()) or text.rstrip(",;:") != text
    return text.rstrip(",;:") + (" ..." if shortened else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------
def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, entries):
    """The entry with the least margin to the row's limits; ties keep the first."""
    def margin(entry):
        value = entry[1]
        return min(value - row["min"] if "min" in row else float("inf"),
                   row["max"] - value if "max" in row else float("inf"))
    return min(entries, key=margin)


def source(row, entries):
    bench = row["figure"].split(".")[0]
    if row["figure"] in MIXED_SOURCES:
        return MIXED_SOURCES[row["figure"]]
    if bench in SOURCES:
        return SOURCES[bench]
    netlists = sorted({entry[3] for entry in entries}) or ["schematic"]
    return ", ".join(name if name == "schematic" else f"extracted layout ({name})" for name in netlists)


def pending_reason(name, row, reasons):
    key = f"{name}:spec:{row['name']}"
    matches = [reason for pattern, reason in reasons.items() if ":" in pattern and fnmatch.fnmatchcase(key, pattern)]
    return matches[0] if matches else None


def status(row, entries, reason, judged):
    """Pending first, then a missing figure, then signoff's own judgement or the limits."""
    stretch = row.get("stretch", False)
    if reason is not None:
        return f"pending: {first_words(reason)}"
    if not entries:
        return "no figure in this run"
    met = {"pass": True, "fail": False}.get(judged, all(within(row, entry[1]) for entry in entries))
    if stretch:
        return "met (stretch)" if met else "missed (stretch, gates nothing)"
    if not met and row.get("out_of_reach"):
        return "missed, out of reach after three recorded attempts"
    return "met" if met else "missed"


def rows_table(folder, config=CONFIG, pending=PENDING):
    name, _, rows = configuration(config)
    values = run_values(folder)
    _, judged = run_report(folder)
    reasons = pending_reasons(pending)
    lines = []
    for number, row in enumerate(rows, 1):
        entries = values.get(row["name"], [])
        if entries:
            where, value, unit, _ = worst(row, entries)
            figure = f"{shown(value)} {unit}".strip()
        else:
            where = figure = ""
        lines.append([str(number), f"`{row['name']}`: {row.get('about', '')}", limit_text(row), figure, where,
                      source(row, entries), status(row, entries, pending_reason(name, row, reasons),
                                                   judged.get(row["name"]))])
    return table(["No.", "Row", "Limit", "Worst", "Where", "From", "Status"], lines)


def drawn_cells(path=CONFIG):
    """The cells that the configuration gives a layout, so its benches simulate their extraction."""
    try:
        own = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the configuration {path}: {error}") from None
    return [cell["name"] for cell in own.get("cell", []) if cell.get("layout")]


def layout_sentence(folder, pending=PENDING, config=CONFIG):
    values = run_values(folder)
    extracted = sorted({entry[3] for entries in values.values() for entry in entries} - {"schematic"})
    if extracted:
        return f"Figures marked as an extracted layout come from the netlists {', '.join(extracted)}."
    drawn = drawn_cells(config)
    if drawn:
        return (f"Every transistor-level bench simulates the extraction of {' and '.join(drawn)} beside the "
                "schematics of the other blocks, and sign-off marks such figures as on the schematic because not "
                "every block they hold is drawn.")
    reasons = pending_reasons(pending)
    why = ("cint1's layout is not drawn yet (cint1_layout in signoff/pending)" if "cint1_layout" in reasons
           else "no block's layout is extracted in this run")
    return ("Every transistor-level figure comes from schematics with estimated wire loads and none from an "
            f"extracted layout, because {why}.")


def rows_block(folder, label, config=CONFIG, pending=PENDING):
    verdict, _ = run_report(folder)
    return "\n".join([
        f"The table below gives every row of the specification and the project's own rows, each with its limit, "
        f"the worst figure of {label} (verdict {verdict}) and the corner where it fell. "
        f"{layout_sentence(folder, pending, config)} A row listed in signoff/pending is marked pending with the first "
        "words of its reason, whatever its figure, and a row with no figure in the run says so.",
        "", rows_table(folder, config, pending)])


# ---------------------------------------------------------------------------
# Figures per corner
# ---------------------------------------------------------------------------
def swap_code(folder, corners):
    """The trim code that the swap deck sets on its own pins, or None."""
    for corner in corners:
        deck = pathlib.Path(folder) / "spec" / "swap" / corner / "run.sp"
        if deck.exists():
            bits = {int(bit): level.strip("{}") not in ("0", "0*vdd") for bit, level in TRIM_CODE.findall(deck.read_text())}
            if sorted(bits) == [0, 1, 2, 3]:
                return sum(1 << bit for bit, high in bits.items() if high)
    return None


def limits_of(rows, figure):
    found = [row for row in rows if row["figure"] == figure and not row.get("stretch")]
    if not found:
        return ""
    text = limit_text(found[0]).rsplit(" ", 1)[0] if found[0].get("unit") else limit_text(found[0])
    only = found[0].get("corners")
    return text + (f" at {', '.join(only)}" if only and len(found) == 1 else "")


def corner_rows(logs, rows, swap):
    """(label, {corner: text}, limit) for each figure of the per-corner table."""

    def one(bench, name, digits):
        return lambda corner: (f"{logs[bench][corner][name]:.{digits}f}"
                               if name in logs.get(bench, {}).get(corner, {}) else None)

    def code(corner):
        found = {}
        for bench in ("settle", "startup", "modulator", "model"):
            figures = logs.get(bench, {}).get(corner, {})
            if "code" in figures:
                text = f"{figures['code']:.0f}" + (f" ({figures['knee_code']:.0f})" if "knee_code" in figures else "")
                found.setdefault(text, []).append(bench)
        if len(found) <= 1:
            return next(iter(found), None)
        return ", ".join(f"{text} {' and '.join(benches)}" for text, benches in found.items())

    def power(corner):
        figures = logs.get("modulator", {}).get(corner, {})
        if "power_mw" not in figures:
            return None
        parts = [figures.get("analog_power_mw"), figures.get("ctrl_power_mw")]
        split = f" ({parts[0]:.3f}, {parts[1]:.3f})" if corner == "tt" and None not in parts else ""
        return f"{figures['power_mw']:.3f}{split}"

    def closure(corner):
        figures = logs.get("modulator", {}).get(corner, {})
        if "closure" not in figures:
            return None
        return "0" if abs(figures["closure"]) < 1e-6 else f"{figures['closure']:.3g}"

    def pair(bench, first, second, digits):
        def text(corner):
            figures = logs.get(bench, {}).get(corner, {})
            if first not in figures:
                return None
            return f"{figures[first]:.{digits}f}" + (f", {figures[second]:.{digits}f}" if second in figures else "")
        return text

    def model_sndr(corner):
        figures = logs.get("model", {}).get(corner, {})
        if "sndr_db" not in figures:
            return None
        return f"{figures['sndr_db']:.2f}" + (f" ({figures['sndr_untrimmed_db']:.2f})"
                                              if "sndr_untrimmed_db" in figures else "")

    def noise(corner):
        figures = logs.get("modulator", {}).get(corner, {})
        if "npd_db" not in figures:
            return None
        model = ""
        if "model_npd_db" in figures:
            spread = f" (spread {figures['model_spread_db']:.2f})" if "model_spread_db" in figures else ""
            model = f", {figures['model_npd_db']:.2f}{spread}"
        return f"{figures['npd_db']:.2f}{model}"

    swap_label = f", at the deck's code {swap}" if swap is not None else ""
    return [
        ("settle", "Trim code (knee of the residue)", code, ""),
        ("modulator", "SNDR, -6 dBFS at bin 65 of 256 (dB)", one("modulator", "sndr_db", 2),
         limits_of(rows, "modulator.sndr_db")),
        ("modulator", "Signal to image (dB)", one("modulator", "sir_db", 2), limits_of(rows, "modulator.sir_db")),
        ("modulator", "Closure", closure, ""),
        ("modulator", "Power (mW), analog and controller", power, limits_of(rows, "modulator.power_mw")),
        ("modulator", "Noise plus distortion over bins 32 to 96 (dB), transistors and model mean", noise, ""),
        ("modulator", "Agreement of model and transistors (dB)", one("modulator", "agree_db", 2),
         limits_of(rows, "modulator.agree_db")),
        ("settle", "Settling of a 300 mV step to 1 mV (ns)", one("settle", "settle_ns", 1),
         limits_of(rows, "settle.settle_ns")),
        ("settle", "Ringing in the last 5 ns (mV)", one("settle", "ring_mv", 3), limits_of(rows, "settle.ring_mv")),
        ("settle", "Reset movement in the last 5 ns (mV)", one("settle", "reset_ring_mv", 3),
         limits_of(rows, "settle.reset_ring_mv")),
        ("settle", "int1 and int2 output common mode at 35 ns (mV)",
         pair("settle", "cm_error_int1_mv", "cm_error_int2_mv", 1), "20 (review R13)"),
        ("startup", "Start-up after the supply ramp (us), worse of code 0 and the trimmed code",
         one("startup", "settle_us", 2), limits_of(rows, "startup.settle_us")),
        ("swap", f"Swap deck error (mV){swap_label}", one("swap", "rotation_error_mv", 1),
         limits_of(rows, "swap.rotation_error_mv")),
        ("model", "Model SNDR, 65536 points (dB), trimmed (untrimmed)", model_sndr, limits_of(rows, "model.sndr_db")),
        ("model", "Model share of 256-point records below the SNDR row", one("model", "failing_share", 3), ""),
    ]


def corners_block(folder, label, config=CONFIG):
    _, corners, rows = configuration(config)
    logs = bench_logs(folder, corners)
    shown_corners = [corner for corner in corners if any(corner in found for found in logs.values())]
    if not shown_corners:
        raise TableError(f"{folder} holds no bench run at a corner of the configuration")
    lines, absent = [], set()
    for bench, name, read, limit in corner_rows(logs, rows, swap_code(folder, corners)):
        if bench not in logs:
            absent.add(bench)
            continue
        lines.append([name, *[read(corner) or "none" for corner in shown_corners], limit])
    text = [f"The table below gives the figures that each bench of {label} printed at each corner, each at the code "
            "that the bench's own trim chose, with the knee of its residue in parentheses. \"none\" marks a figure "
            "that the bench did not print."]
    if absent:
        names = sorted(absent)
        text.append(f"The run holds no {' and no '.join(names)} bench, so {'its' if len(names) == 1 else 'their'} "
                    "figures are left out.")
    return "\n".join([" ".join(text), "", table(["Figure", *shown_corners, "Limit"], lines)])


# ---------------------------------------------------------------------------
# Mismatch samples
# ---------------------------------------------------------------------------
def samples_block(folder, label, config=CONFIG):
    _, _, rows = configuration(config)
    bench = pathlib.Path(folder) / "spec" / "settle"
    samples = []
    for path in bench.glob("*_sample_*") if bench.is_dir() else []:
        corner, _, number = path.name.rpartition("_sample_")
        log = path / "command.log"
        figures = printed(log) if log.exists() else {}
        needed = ["yield_pass", "code", *[f"settle_{name}_ns" for name in settle.YIELD_TEMPS]]
        if not number.isdigit() or any(name not in figures for name in needed):
            raise TableError(f"{path} holds no complete sample log")
        samples.append((corner, int(number), figures))
    if not samples:
        return f"{label} holds no mismatch samples of the settle bench."
    corner = samples[0][0]
    samples.sort(key=lambda entry: entry[1])
    passed = [entry for entry in samples if entry[2]["yield_pass"] == 1]
    codes = {}
    for _, _, figures in samples:
        codes[int(figures["code"])] = codes.get(int(figures["code"]), 0) + 1
    limit = next((row.get("min") for row in rows if row["figure"] == "settle.yield_pass"), None)
    text = [f"Of the {len(samples)} mismatch samples of {label} at {corner}, each trimmed at 27 C and stepped at "
            f"{' C and '.join(f'{temp:g}' for temp in settle.YIELD_TEMPS.values())} C in the same run, {len(passed)} settle "
            f"at both temperatures, a share of {len(passed) / len(samples):.2f}"
            + (f" against the row's {limit:g}." if limit is not None else ".")]
    text.append("The trim chose " + ", ".join(f"code {code} for {count}" for code, count in
                                              sorted(codes.items(), key=lambda item: -item[1])) + ".")

    def at(figures, name, temp):
        value = figures[f"settle_{name}_ns"]
        return (f"does not settle within the {settle.PHASE_NS:g} ns phase at {temp:g} C" if value >= settle.PHASE_NS
                else f"takes {value:.2f} ns at {temp:g} C")

    for _, number, figures in samples:
        if figures["yield_pass"] != 1:
            knee = f" (knee {figures['knee_code']:.0f})" if "knee_code" in figures else ""
            text.append(f"Sample {number}, trimmed to code {figures['code']:.0f}{knee}, "
                        + " and ".join(at(figures, name, temp) for name, temp in settle.YIELD_TEMPS.items()) + ".")
    if passed:
        slowest = max(passed, key=lambda entry: max(entry[2][f"settle_{name}_ns"] for name in settle.YIELD_TEMPS))
        name, temp = max(settle.YIELD_TEMPS.items(), key=lambda item: slowest[2][f"settle_{item[0]}_ns"])
        text.append(f"The slowest sample that passes, {slowest[1]}, {at(slowest[2], name, temp)}.")
    return " ".join(text)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
def spectrum_caption(folder, label):
    log = pathlib.Path(folder) / "spec" / "modulator" / "tt" / "command.log"
    figures = printed(log) if log.exists() else {}
    if not {"sndr_db", "sir_db"} <= set(figures):
        raise TableError(f"{log} gives no sndr_db and sir_db for the spectrum's caption")
    code = f" (trim code {figures['code']:.0f})" if "code" in figures else ""
    return (f"The 256-point spectrum of the complex output at tt, bins 62 to 66 (the band) shaded and the tone at "
            f"bin 65 in red, drawn by `doc/spectrum.py` from the modulator bench's bits.txt at tt in {label}{code}. "
            f"SNDR {figures['sndr_db']:.2f} dB and signal-to-image {figures['sir_db']:.2f} dB.")


def model_caption(folder, label):
    records = []
    for path in sorted((pathlib.Path(folder) / "spec" / "model").glob("*/model_record.txt")):
        if "_sample_" in path.parent.name:
            continue
        with path.open() as handle:
            words = handle.readline()[1:].split()
        header = dict(zip(words[::2], words[1::2]))
        try:
            records.append((float(header["sndr_db"]), int(header["tone_bin"]), path.parent.name))
        except (KeyError, ValueError):
            raise TableError(f"{path} has no tone_bin and sndr_db in its header") from None
    if not records:
        return None
    sndr, tone_bin, corner = min(records)
    return (f"The model's 65536-point record at {corner}, the corner whose record has the lowest SNDR "
            f"({sndr:.2f} dB, tone at bin {tone_bin}), with a 4-term Blackman-Harris window, drawn by "
            f"`doc/model_spectrum.py` from the model bench of {label}. The left plot averages 64 bins a point, the "
            "right one shows every bin of the band.")


def settling_caption(folder, label):
    found = run_values(folder).get("settling", [])
    if not found:
        raise TableError(f"{folder} has no settling figure for the settling curve's caption")
    corner, value = max(((entry[0], entry[1]) for entry in found), key=lambda entry: entry[1])
    log = pathlib.Path(folder) / "spec" / "settle" / corner / "command.log"
    figures = printed(log) if log.exists() else {}
    code = f" at code {figures['code']:.0f}" if "code" in figures else ""
    parts = ", ".join(f"int{stage} {figures[f'settle_int{stage}_ns']:.2f} ns" for stage in (1, 2)
                      if f"settle_int{stage}_ns" in figures)
    return (f"The differential outputs of int1 and int2 after the 300 mV reference steps at {corner}{code}, the "
            f"corner where the settling row is worst ({value:.2f} ns{': ' + parts if parts else ''}), with the 1 mV band "
            f"around each final value, drawn by `doc/settling_curve.py` from the settle bench of {label}.")


def trim_caption(folder, label, config=CONFIG):
    _, corners, _ = configuration(config)
    found = []
    for corner in corners:
        log = pathlib.Path(folder) / "spec" / "settle" / corner / "command.log"
        ends = TRIM_LINE.findall(log.read_text()) if log.exists() else []
        if ends:
            found.append(f"knee {ends[-1][0]} and code {ends[-1][1]} at {corner}")
    if not found:
        raise TableError(f"{folder} has no trim line in the settle bench's logs")
    return ("The residue that the trim predicted for each code it visited, at 27 C and each corner's process and "
            "supply, as the mean of two tone phases with their spread, drawn by `doc/trim_curve.py` from the settle "
            f"bench of {label}. Ringing codes are crossed in red. The search found {'; '.join(found)}.")


def figures_block(folder, label, config=CONFIG):
    same = "that run"
    model = model_caption(folder, same)
    parts = [
        f"The curves below were drawn from {label} by `make datasheet`. The PNGs of sections 10.2 to 10.5 also "
        "name the run on their last line.", "",
        "### 10.1 Modulator spectrum at tt", "",
        "![Spectrum of the 256 analysed clocks at tt](spectrum_tt.png)", "",
        spectrum_caption(folder, same), "",
        "### 10.2 Model spectrum", "",
    ]
    if model:
        parts += ["![Spectrum of the model's 65536-point record](model_spectrum.png)", "", model, ""]
    else:
        parts += ["Not drawn yet: the run holds no model_record.txt of the model bench, so `doc/model_spectrum.py` "
                  "has nothing to draw.", ""]
    parts += [
        "### 10.3 Settling at the worst corner", "",
        "![Settling of int1 and int2 at the worst corner](settling_worst.png)", "",
        settling_caption(folder, same), "",
        "### 10.4 Trim residue", "",
        "![Residue against trim code at each corner](trim_residue.png)", "",
        trim_caption(folder, same, config), "",
        "### 10.5 Controller layout", "",
        "![Routed layout of the controller](layout_ctrl.png)", "",
        layout_caption(folder, same),
    ]
    return "\n".join(parts)


def layout_caption(folder, label):
    """The flow bench's cell count and area, beside the picture of its routed layout."""
    logs = sorted(pathlib.Path(folder).glob("spec/flow/*/command.log"))
    if len(logs) != 1:
        raise TableError(f"{folder} holds {len(logs)} flow bench logs, not one")
    text = logs[0].read_text()
    found = {name: re.search(rf"(?m)^{name} = ([-+0-9.eE]+)$", text) for name in ("cells", "area_um2", "violations")}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise TableError(f"{logs[0]} prints no {', '.join(missing)}")
    cells, area, violations = (float(found[name][1]) for name in ("cells", "area_um2", "violations"))
    return (f"The controller placed and routed by the kit's stock OpenROAD flow (flow/ctrl_flow.sh), {cells:.0f} cells "
            f"with {area:.0f} um2 of cell area and {violations:.0f} violations, drawn by `doc/layout_curve.py` from the "
            f"flow's own picture in the flow bench of {label}.")
