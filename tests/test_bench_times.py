import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def write(path, text, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (mtime, mtime))


def test_minutes_and_points(tmp_path):
    run = tmp_path / "spec" / "cp" / "tt"
    write(run / "run.sp", "deck\n", 1000.0)
    write(run / "run.log", "No. of Data Rows : 400\nx = 1\nNo. of Data Rows : 600\n", 1120.0)
    runs = bench_times.collect(tmp_path / "spec")
    assert runs == [("cp", "tt", 120.0, 1000)]
    text = bench_times.table(runs)
    assert "| cp | tt | 2.00 | 1000 | 120.00 |" in text


def test_run_without_points_says_so(tmp_path):
    run = tmp_path / "spec" / "logic" / "tt"
    write(run / "command.log", "failures = 0\n", 10.0)
    write(run / "case.txt", "done\n", 70.0)
    text = bench_times.table(bench_times.collect(tmp_path / "spec"))
    assert "| logic | tt | 1.00 | 0 | no ngspice points |" in text


def test_missing_folder_fails(tmp_path, capsys):
    sys.argv = ["bench_times.py", str(tmp_path / "absent")]
    assert bench_times.main() == 1
