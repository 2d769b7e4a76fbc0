import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def write(path, text, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (mtime, mtime))


def test_deck_minutes_cpu_and_points(tmp_path):
    # a deck that shared its core: 120 s of wall time, 60 s of CPU
    run = tmp_path / "spec" / "cp" / "tt"
    write(run / "run.sp", "deck\n", 1000.0)
    write(run / "run.log", "No. of Data Rows : 400\nx = 1\nNo. of Data Rows : 600\ndeck_cpu_seconds = 60.0\n", 1120.0)
    runs = bench_times.collect(tmp_path / "spec")
    assert runs == [("cp", "tt", 120.0, 60.0, 1000)]
    text = bench_times.table(runs)
    assert "| cp | tt | 2.00 | 1.00 | 1000 | 60.00 |" in text


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 400\n",
    # what the deck echoes when scripts/deck_cpu.py could not run
    "No. of Data Rows : 400\ndeck_cpu_seconds = \n",
])
def test_deck_without_a_cpu_figure_fails(tmp_path, log):
    write(tmp_path / "spec" / "cp" / "tt" / "run.log", log, 1120.0)
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(tmp_path / "spec")


def test_command_bench_takes_its_last_cpu_line(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt"
    write(run / "command.log", "bench_cpu_seconds = 60.0\nlocked = 1\nbench_cpu_seconds = 540.0\n", 10.0)
    write(run / "fit.log", "No. of Data Rows : 1000\n", 250.0)
    runs = bench_times.collect(tmp_path / "spec")
    assert runs == [("loop", "tt", 240.0, 540.0, 1000)]
    assert "| loop | tt | 4.00 | 9.00 | 1000 | 540.00 |" in bench_times.table(runs)


def test_command_bench_without_cpu_line_fails(tmp_path):
    run = tmp_path / "spec" / "logic" / "tt"
    write(run / "command.log", "failures = 0\n", 10.0)
    write(run / "case.txt", "done\n", 70.0)
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(tmp_path / "spec")


def test_garbled_cpu_line_fails(tmp_path):
    run = tmp_path / "spec" / "logic" / "tt"
    write(run / "command.log", "bench_cpu_seconds = many\n", 10.0)
    with pytest.raises(bench_times.TimeError):
        bench_times.collect(tmp_path / "spec")


def test_totals_and_faults(tmp_path, capsys):
    write(tmp_path / "spec" / "vco" / "tt" / "run.log", "No. of Data Rows : 10\ndeck_cpu_seconds = 30\n", 0.0)
    write(tmp_path / "spec" / "vco" / "tt" / "run.sp", "deck\n", 60.0)
    write(tmp_path / "spec" / "vco" / "slow" / "run.log", "No. of Data Rows : 10\ndeck_cpu_seconds = 90\n", 0.0)
    write(tmp_path / "spec" / "vco" / "slow" / "run.sp", "deck\n", 180.0)
    fault = tmp_path / "faults" / "fault_bank" / "run" / "spec" / "vco" / "tt"
    write(fault / "run.log", "No. of Data Rows : 10\ndeck_cpu_seconds = 60\n", 0.0)
    write(fault / "run.sp", "deck\n", 120.0)
    sys.argv = ["bench_times.py", str(tmp_path)]
    assert bench_times.main() == 0
    text = capsys.readouterr().out
    assert "| fault_bank: vco | tt | 2.00 | 1.00 | 10 | 6000.00 |" in text
    assert "| vco | 2 | 4.0 | 2.0 | 20 | 6000.00 |" in text
    assert "| fault_bank: vco | 1 | 2.0 | 1.0 | 10 | 6000.00 |" in text
    assert "6.0 run-minutes, 3.0 core-minutes" in text
    # the larger bench first
    assert text.index("| vco | 2 | 4.0") < text.index("| fault_bank: vco | 1 | 2.0")


def test_missing_folder_fails(tmp_path):
    sys.argv = ["bench_times.py", str(tmp_path / "absent")]
    assert bench_times.main() == 1


def test_tables_go_between_the_markers(tmp_path):
    write(tmp_path / "spec" / "cp" / "tt" / "run.log", "No. of Data Rows : 100\ndeck_cpu_seconds = 30\n", 0.0)
    write(tmp_path / "spec" / "cp" / "tt" / "run.sp", "deck\n", 60.0)
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{bench_times.BEGIN}\nold\n{bench_times.END}\n\nafter\n")
    sys.argv = ["bench_times.py", str(tmp_path), "--label", "a test run", "--brief", str(readme)]
    assert bench_times.main() == 0
    text = readme.read_text()
    assert "old" not in text and text.endswith("after\n")
    assert "from a test run" in text
    assert "| cp | 1 | 1.0 | 0.5 | 100 | 300.00 |" in text
    assert "| cp | tt |" not in text


def test_a_file_without_markers_fails(tmp_path):
    write(tmp_path / "spec" / "cp" / "tt" / "run.log", "deck_cpu_seconds = 30\n", 60.0)
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    sys.argv = ["bench_times.py", str(tmp_path), "--label", "a test run", "--full", str(readme)]
    assert bench_times.main() == 1
