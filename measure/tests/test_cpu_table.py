import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(__file__), "..", "..", "flow", "cpu_table.py")
spec = importlib.util.spec_from_file_location("cpu_table", PATH)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write_run(folder, parts, minutes):
    path = folder.joinpath(*parts)
    path.mkdir(parents=True)
    (path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (path / "run.log").write_text("vout_v = 1.2\n")
    os.utime(path / "run.log.cmd", (1000.0, 1000.0))
    os.utime(path / "run.log", (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_sums_runs_and_picks_the_longest_in_both_orders(tmp_path):
    write_run(tmp_path, ["spec", "steady", "tt_vdd_2.4"], 3.0)
    write_run(tmp_path, ["spec", "steady", "tt_vdd_3.3"], 10.0)
    write_run(tmp_path, ["spec", "driver", "ff_hot"], 1.5)
    write_run(tmp_path, ["spec", "driver", "tt"], 0.5)
    write_run(tmp_path, ["faults", "taps", "run", "spec", "driver", "tt"], 2.0)
    table = cpu_table.bench_minutes(str(tmp_path))
    assert table["steady"] == (2, pytest.approx(13.0), pytest.approx(10.0))
    assert table["driver"] == (2, pytest.approx(2.0), pytest.approx(1.5))
    assert table["fault driver"] == (1, pytest.approx(2.0), pytest.approx(2.0))


def test_run_without_command_file_is_not_counted_and_empty_folder_fails(tmp_path):
    (tmp_path / "spec" / "steady" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.bench_minutes(str(tmp_path / "signoff"))
