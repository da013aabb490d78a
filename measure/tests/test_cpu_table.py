import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(__file__), "..", "..", "flow", "cpu_table.py")
spec = importlib.util.spec_from_file_location("cpu_table", PATH)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write_run(folder, bench, run, seconds):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    text = "".join(f"\nTotal elapsed time (seconds) = {value} \n" for value in seconds)
    (path / "run.log").write_text("phase_margin_deg = 87\n" + text)


def test_sums_runs_and_picks_the_longest_in_both_orders(tmp_path):
    write_run(tmp_path, "steady", "tt_vdd_2.4", [60.0, 120.0])
    write_run(tmp_path, "steady", "tt_vdd_3.3", [600.0])
    write_run(tmp_path, "driver", "ff_hot", [30.0])
    write_run(tmp_path, "driver", "tt", [90.0])
    table = cpu_table.bench_minutes(str(tmp_path / "spec"))
    assert table["steady"] == (2, pytest.approx(13.0), pytest.approx(10.0))
    assert table["driver"] == (2, pytest.approx(2.0), pytest.approx(1.5))


def test_run_without_time_fails(tmp_path):
    write_run(tmp_path, "steady", "tt", [60.0])
    (tmp_path / "spec" / "steady" / "ss_cold").mkdir()
    (tmp_path / "spec" / "steady" / "ss_cold" / "run.log").write_text("Timestep too small\n")
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(str(tmp_path / "spec"))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(str(tmp_path / "spec"))
