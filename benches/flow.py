#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py    controller layout violations and slack at two corners
# ---------------------------------------------------------------------------
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import common

ROOT = common.ROOT
SCRIPT = ROOT / "flow/ctrl_flow.sh"
SDC = ROOT / "flow/ctrl.sdc"
STAGE = "ihp-sg13g2/ctrl/base"
FLOW_MINUTES = 20
TIMING_MINUTES = 5

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# The flow's extraction rules are nominal. Wire capacitance is scaled by the
# spread of the kit's max and min OpenRCX rule sets, as sign-off does.
CAPACITANCE = {"slow": 1.12,
               "fast": 0.88}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(common.SimulationError):
    pass


# ---------------------------------------------------------------------------
# Report parsers
# ---------------------------------------------------------------------------
def metrics(text):
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"flow metrics unreadable ({error})") from None
    if not isinstance(found, dict):
        raise FlowError("flow metrics are not a table")
    return found


def route_violations(text):
    """Detailed-route DRC markers and antenna nets from the route stage's metrics."""
    route = metrics(text)
    keys = {"route_drc": "detailedroute__route__drc_errors",
            "antenna_nets": "detailedroute__antenna__violating__nets"}
    found = {}
    for name, key in keys.items():
        value = route.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics have no count {key}")
        found[name] = value
    return found


def design_size(text):
    """Cell count and cell area (um2) of the final layout, fill cells left out."""
    final = metrics(text)
    cells = final.get("finish__design__instance__count__stdcell")
    area = final.get("finish__design__instance__area__stdcell")
    if not isinstance(cells, int) or not isinstance(area, (int, float)) or cells <= 0 or area <= 0:
        raise FlowError("final metrics have no cell count or area")
    return cells, area


def drc_markers(text):
    """Markers in a KLayout report database; one item is one marker."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report unreadable ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError("DRC report has no category or item list")
    return len(items.findall("item"))


def drc_total(text):
    """The count that the DRC deck prints once it has run every rule."""
    totals = re.findall(r"(?m)^Number of DRC errors: (\d+)$", text)
    if len(totals) != 1:
        raise FlowError("DRC log has no single closing count")
    return int(totals[0])


def timing(text):
    """Worst setup and hold slack and electrical violations of one timing session."""
    check = re.search(r"(?ms)^== check_setup\n(.*?)^== end$", text)
    if not check:
        raise FlowError("timing log has no check_setup section")
    if check[1].strip():
        raise FlowError(f"check_setup: {check[1].strip().splitlines()[0]}")
    for kind in ("unannotated", "partially unannotated"):
        counts = re.findall(rf"(?m)^Found (\d+) {kind} drivers\.$", text)
        if len(counts) != 1:
            raise FlowError(f"timing log has no single count of {kind} drivers")
        if int(counts[0]):
            raise FlowError(f"{counts[0]} {kind} drivers; the parasitics do not cover the layout")
    slack = {}
    for figure, limit in (("setup", "max"), ("hold", "min")):
        values = re.findall(rf"(?m)^worst slack {limit} (\S+)$", text)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise FlowError(f"timing log has no single finite {limit} slack")
        slack[figure] = float(values[0])
    electrical = re.findall(r"(?m)^electrical (\d+) (\d+) (\d+)$", text)
    if len(electrical) != 1:
        raise FlowError("timing log has no single electrical count")
    slack["electrical"] = sum(int(count) for count in electrical[0])
    return slack


def worst(corners):
    """Worst slack and electrical count over the corners' timing results."""
    if not corners:
        raise FlowError("no corner was timed")
    return {"setup": min(result["setup"] for result in corners.values()),
            "hold": min(result["hold"] for result in corners.values()),
            "electrical": sum(result["electrical"] for result in corners.values())}


def scaled_spef(text, scale):
    """The SPEF with every capacitance multiplied by scale, through its unit line."""
    unit = "*C_UNIT 1 PF"
    if text.count(unit) != 1 or "*D_NET" not in text:
        raise FlowError("SPEF has no single picofarad unit line or no net")
    return text.replace(unit, f"*C_UNIT {scale:g} PF")


# ---------------------------------------------------------------------------
# Timing session
# ---------------------------------------------------------------------------
# Recovery checks are enabled so that the reset release is timed too.
TIMING = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

puts "== check_setup"
check_setup -verbose
puts "== end"
report_parasitic_annotation

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew     [sta::max_slew_violation_count]
set load     [sta::max_capacitance_violation_count]
set fanout   [sta::max_fanout_violation_count]
puts "electrical $slew $load $fanout"

report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
"""


def tool(command, folder, log, minutes):
    """Run one tool in folder, its output to log; a failure or a time-out raises."""
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {minutes} minutes") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"{pathlib.Path(command[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


def time_corner(folder, results, corner):
    spef = folder / f"{corner}.spef"
    spef.write_text(scaled_spef(read(results / "6_final.spef"), CAPACITANCE[corner]))
    liberty = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, odb=results / "6_final.odb", spef=spef, sdc=SDC))
    log = tool(["openroad", "-no_init", "-threads", "1", "-exit", script.name], folder,
               folder / f"timing_{corner}.log", TIMING_MINUTES)
    return timing(log)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def layout_violations(work):
    """Route, antenna and GDS DRC counts from a finished flow folder."""
    route = route_violations(read(work / "logs" / STAGE / "5_2_route.json"))
    total = drc_total(read(work / "drc.log"))
    markers = drc_markers(read(work / "reports" / STAGE / "6_drc.lyrdb"))
    if (total == 0) != (markers == 0):
        raise FlowError(f"DRC log counts {total} errors and its report {markers} markers")
    return route | {"gds_drc": markers}


def main():
    common.give_way()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    start = time.monotonic()
    before = common.child_cpu()

    tool([str(SCRIPT), str(work)], ROOT, folder / "ctrl_flow.log", FLOW_MINUTES)
    layout = layout_violations(work)

    results = work / "results" / STAGE
    corners = {corner: time_corner(folder, results, corner) for corner in LIBERTY}
    found = worst(corners)

    cells, area = design_size(read(work / "logs" / STAGE / "6_report.json"))

    figures = {"violations": sum(layout.values()) + found["electrical"],
               **layout,
               "electrical": found["electrical"],
               "setup_slack_ns": found["setup"],
               "hold_slack_ns": found["hold"]}
    for corner, result in corners.items():
        figures |= {f"setup_slack_{corner}_ns": result["setup"], f"hold_slack_{corner}_ns": result["hold"]}
    # The README's CPU table reads every command bench's CPU time as sim_cpu_min.
    figures |= {"cells": cells,
                "area_um2": area,
                "flow_minutes": (time.monotonic() - start) / 60,
                "sim_cpu_min": (common.child_cpu() - before) / 60}
    common.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
