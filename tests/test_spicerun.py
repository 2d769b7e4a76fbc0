import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spicerun  # noqa: E402


def test_workers_follow_the_cores():
    assert [spicerun.workers_for(cores) for cores in (1, 2, 3, 4, 6, 8, 64)] == [1, 1, 1, 2, 3, 3, 3]


def test_cpu_seconds_count_waited_children():
    before = spicerun.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert spicerun.cpu_seconds() > before
