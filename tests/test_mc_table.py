# ---------------------------------------------------------------------------
# test_mc_table.py    table of the mismatch draws on written folders
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import mc_table  # noqa: E402


def write_sample(run, number, settle_hot=20.0, lines=None):
    folder = run / "spec/settle" / f"ss_cold_sample_{number}"
    folder.mkdir(parents=True)
    figures = {"code": 15, "knee_code": 13, "settle_cold_ns": 18.5, "settle_hot_ns": settle_hot,
               "ring_cold_mv": 0.01, "ring_hot_mv": 0.02, "yield_pass": 1.0 if settle_hot <= 35 else 0.0}
    text = lines if lines is not None else [f"{name} = {value:g}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(["# trim: knee at code 13, code 15 at ss_cold", *text]) + "\n")


def test_counts_the_failing_die_in_either_order(tmp_path):
    for settle_hots in ((20.0, 38.7), (38.7, 20.0)):
        run = tmp_path / f"draw_{settle_hots[0]:g}"
        for number, settle_hot in enumerate(settle_hots, start=1):
            write_sample(run, number, settle_hot)
        lines, failing, total = mc_table.table({"draw0": mc_table.read_draw(run)})
        assert (failing, total) == (1, 2)
        assert sum(line.endswith("| no |") for line in lines) == 1
        assert "| 38.7 | no |" in "\n".join(lines)


def test_another_draw_numbers_from_its_own_start(tmp_path):
    for number in (10002, 10001, 10003):
        write_sample(tmp_path, number, 20.0 + number % 10)
    samples = mc_table.read_draw(tmp_path)
    assert list(samples) == [10001, 10002, 10003]
    assert samples[10003]["settle_hot_ns"] == 23.0


def test_samples_are_ordered_by_number(tmp_path):
    for number in (1, 2, 10):
        write_sample(tmp_path, number)
    with pytest.raises(mc_table.DrawError, match="lacks samples"):
        mc_table.read_draw(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, 1, lines=["code = 15", "knee_code = 13"])
    with pytest.raises(mc_table.DrawError, match="settle_cold_ns"):
        mc_table.read_draw(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, lines=["code = fifteen"])
    with pytest.raises(mc_table.DrawError, match="no number"):
        mc_table.read_draw(tmp_path)


def test_missing_log_and_empty_run_fail(tmp_path):
    (tmp_path / "spec/settle/ss_cold_sample_1").mkdir(parents=True)
    with pytest.raises(mc_table.DrawError, match="missing"):
        mc_table.read_draw(tmp_path)
    with pytest.raises(mc_table.DrawError, match="no sample"):
        mc_table.read_draw(tmp_path / "elsewhere")
