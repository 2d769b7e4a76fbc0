import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spicerun  # noqa: E402


def test_workers_follow_the_cores():
    assert [spicerun.workers_for(cores) for cores in (0, 1, 2, 8, 64)] == [1, 1, 2, 8, 64]


def test_cpu_seconds_count_waited_children():
    before = spicerun.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert spicerun.cpu_seconds() > before


def test_first_process_always_starts_and_further_ones_wait_for_a_free_core():
    # the reader is one of the ready threads
    assert spicerun.may_start(own=0, ready=40, cores=8)
    assert spicerun.may_start(own=2, ready=8, cores=8)
    assert not spicerun.may_start(own=1, ready=9, cores=8)
    assert not spicerun.may_start(own=3, ready=30, cores=8)


def test_ready_threads_counts_the_reader():
    assert spicerun.ready_threads() >= 1


def test_run_captures_output_and_frees_its_place():
    done = spicerun.run([sys.executable, "-c", "print('up')"], ".")
    assert done.returncode == 0 and done.stdout.strip() == "up"
    assert spicerun._own == 0


def test_run_kills_a_process_past_its_timeout():
    try:
        spicerun.run([sys.executable, "-c", "import time; time.sleep(30)"], ".", timeout=0.5)
    except subprocess.TimeoutExpired:
        pass
    else:
        raise AssertionError("no time-out")
    assert spicerun._own == 0


def test_last_seconds_time_the_process_alone():
    spicerun.run([sys.executable, "-c", "import time; time.sleep(0.3)"], ".")
    assert 0.3 <= spicerun.last_seconds() < 5
