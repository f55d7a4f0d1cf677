# ---------------------------------------------------------------------------
# test_flow.py    report parsers of the controller flow bench
# ---------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def flow_folder(root, route="route.json", drc_log="drc.log", report="drc_clean.lyrdb"):
    """A finished flow's folder holding the named cases; None leaves a file out."""
    files = [(route, root / "logs" / flow.STAGE / "5_2_route.json"),
             (drc_log, root / "drc.log"),
             (report, root / "reports" / flow.STAGE / "6_drc.lyrdb")]
    for name, path in files:
        if name is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, path)
    return root


# ---------------------------------------------------------------------------
# Route and DRC counts
# ---------------------------------------------------------------------------
def test_route_counts():
    assert flow.route_violations(case("route.json")) == {"route_drc": 0, "antenna_nets": 0}
    assert flow.route_violations(case("route_violations.json")) == {"route_drc": 3, "antenna_nets": 1}


@pytest.mark.parametrize("name", ["route_truncated.json", "route_no_count.json"])
def test_route_report_without_count_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_drc_markers():
    assert flow.drc_markers(case("drc_clean.lyrdb")) == 0
    assert flow.drc_markers(case("drc_two.lyrdb")) == 2


def test_truncated_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_markers(case("drc_truncated.lyrdb"))


def test_drc_log_must_reach_its_closing_count():
    assert flow.drc_total(case("drc.log")) == 0
    with pytest.raises(flow.FlowError):
        flow.drc_total(case("drc_stopped.log"))


def test_layout_violations(tmp_path):
    assert flow.layout_violations(flow_folder(tmp_path)) == {"route_drc": 0, "antenna_nets": 0, "gds_drc": 0}


@pytest.mark.parametrize("missing", ["route", "drc_log", "report"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.layout_violations(flow_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("replaced", [{"route": "route_truncated.json"}, {"drc_log": "drc_stopped.log"},
                                      {"report": "drc_truncated.lyrdb"}])
def test_truncated_report_fails(tmp_path, replaced):
    with pytest.raises(flow.FlowError):
        flow.layout_violations(flow_folder(tmp_path, **replaced))


def test_drc_log_and_report_must_agree(tmp_path):
    with pytest.raises(flow.FlowError, match="markers"):
        flow.layout_violations(flow_folder(tmp_path, report="drc_two.lyrdb"))


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
def test_timing_logs():
    assert flow.timing(case("timing_slow.log")) == {"setup": 3.0688, "hold": 0.2956, "electrical": 0}
    assert flow.timing(case("timing_fast.log")) == {"setup": 3.6343, "hold": 0.1245, "electrical": 0}


@pytest.mark.parametrize("name", ["timing_truncated.log", "timing_unannotated.log", "timing_no_paths.log",
                                  "timing_unconstrained.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.timing(case(name))


def test_worst_takes_each_slack_from_its_own_corner():
    slow, fast = flow.timing(case("timing_slow.log")), flow.timing(case("timing_fast.log"))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(corners) == {"setup": 3.0688, "hold": 0.1245, "electrical": 0}


def test_worst_in_both_orders():
    late = {"setup": -0.2, "hold": 0.3, "electrical": 1}
    early = {"setup": 0.4, "hold": -0.05, "electrical": 2}
    for corners in ({"slow": late, "fast": early}, {"slow": early, "fast": late}):
        assert flow.worst(corners) == {"setup": -0.2, "hold": -0.05, "electrical": 3}
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_spef_capacitance_scale():
    head = "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*D_NET *1 0.0021\n"
    assert "*C_UNIT 1.12 PF\n" in flow.scaled_spef(head, 1.12)
    with pytest.raises(flow.FlowError):
        flow.scaled_spef(head.replace("1 PF", "1 FF"), 1.12)
    with pytest.raises(flow.FlowError):
        flow.scaled_spef(head.split("*D_NET")[0], 0.88)


def test_design_size():
    assert flow.design_size('{"finish__design__instance__count__stdcell": 103, '
                            '"finish__design__instance__area__stdcell": 1801.7}') == (103, 1801.7)
    with pytest.raises(flow.FlowError):
        flow.design_size('{"finish__design__instance__count__stdcell": 103}')
