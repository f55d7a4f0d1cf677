# ---------------------------------------------------------------------------
# test_results_cpu.py    the README's CPU table from sign-off run folders
# ---------------------------------------------------------------------------
import importlib.util
import os
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "doc" / "results.py"
specification = importlib.util.spec_from_file_location("results", SCRIPT)
results = importlib.util.module_from_spec(specification)
specification.loader.exec_module(results)


def run_folder(root, bench, point, text, log="command.log", minutes=2.0):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / (log + ".cmd")).write_text("ngspice\n")
    (folder / log).write_text(text)
    start = 1_000_000.0
    os.utime(folder / (log + ".cmd"), (start, start))
    os.utime(folder / log, (start + minutes * 60, start + minutes * 60))
    return folder


def test_cpu_and_wall_of_one_run(tmp_path):
    run_folder(tmp_path, "modulator", "tt", "code = 14\nsim_cpu_min = 61.5\n", minutes=40.0)
    table = results.cpu_table(tmp_path)
    assert "| modulator | tt | 1 | 61.5 | 40.0 | 45 | 87 at tt |" in table


def test_samples_give_mean_and_largest_in_either_order(tmp_path):
    run_folder(tmp_path, "settle", "ss_cold_sample_1", "sim_cpu_min = 2\n", minutes=3.0)
    run_folder(tmp_path, "settle", "ss_cold_sample_2", "sim_cpu_min = 4\n", minutes=1.0)
    table = results.cpu_table(tmp_path)
    assert "| settle | ss_cold, samples | 2 | mean 3.0, largest 4.0 | mean 2.0, largest 3.0 |" in table


def test_plain_deck_has_wall_time_only(tmp_path):
    run_folder(tmp_path, "swap", "ff_hot", "rotation_error_mv = 4\n", log="run.log", minutes=1.5)
    assert "| swap | ff_hot | 1 | not printed (plain deck) | 1.5 |" in results.cpu_table(tmp_path)


def test_command_bench_without_its_cpu_figure_fails(tmp_path):
    run_folder(tmp_path, "startup", "tt", "settle_us = 1.2\n")
    with pytest.raises(SystemExit):
        results.cpu_table(tmp_path)


def test_garbled_cpu_figure_fails(tmp_path):
    run_folder(tmp_path, "startup", "tt", "sim_cpu_min = fast\n")
    with pytest.raises(SystemExit):
        results.cpu_table(tmp_path)


def test_unknown_corner_folder_fails(tmp_path):
    run_folder(tmp_path, "startup", "fast_cold", "sim_cpu_min = 1\n")
    with pytest.raises(SystemExit):
        results.cpu_table(tmp_path)
