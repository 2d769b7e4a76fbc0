"""Control logic: the logic bench's parsers, bq_lock and bq_gain on synthetic counts, the reset test's
reach, and the synthesis target's checks."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"


def simulate(tmp_path, top, sources, args=()):
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    return run.stdout


# Parsers of the bench

PASSING = """check ready pass after 27914 cycles, band 3 icp 6
check cold_tt_gain pass icp code 6
result cold_tt failures 0 cycles 31055
done
"""

FAILING = """check ready pass after 27914 cycles
check cold_tt_mean_ratio FAIL 14.84706 against 14.40000
check cold_tt_frequency FAIL 3.711811 GHz against 3.600000 GHz
result cold_tt failures 2 cycles 59737
done
"""


def test_parse_case_counts_failed_checks():
    assert logic_bench.parse_case(PASSING, "cold_tt", "cold_tt") == (0, 31055, [])
    failed, cycles, lines = logic_bench.parse_case(FAILING, "cold_tt", "cold_tt")
    assert (failed, cycles) == (2, 59737)
    assert lines[0].startswith("check cold_tt_mean_ratio FAIL")


def test_parse_case_checks_the_testbench_case_not_the_name():
    assert logic_bench.parse_case(PASSING, "cold_tt_seed11", "cold_tt")[0] == 0
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(PASSING, "cold_tt", "cold_fast")


@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("done\n", ""),
    PASSING.replace("result cold_tt failures 0 cycles 31055\n", ""),
    PASSING + "result cold_tt failures 0 cycles 31055\n",
    PASSING.replace("failures 0", "failures 1"),
    FAILING.replace("failures 2", "failures 0"),
    PASSING.replace("check cold_tt_gain pass", "check cold_tt_gain maybe"),
    PASSING.replace("cycles 31055", "cycles many"),
    PASSING.replace("result cold_tt", "result cold_fast"),
    "result cold_tt failures 0 cycles 10\ndone\n",
])
def test_parse_case_refuses_missing_or_garbled_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_case(text, "cold_tt", "cold_tt")


def test_parse_reset():
    assert logic_bench.parse_reset("reset_unknowns 0\ndone\n") == 0
    assert logic_bench.parse_reset("unknown 0101\nreset_unknowns 7\ndone\n") == 7
    for text in ("reset_unknowns 0\n", "done\n", "reset_unknowns x\ndone\n", "reset_unknowns 1\nreset_unknowns 2\ndone\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.parse_reset(text)


def test_every_case_has_a_branch_in_the_testbench():
    text = (BENCH / "logic_tb.sv").read_text()
    names = [name for name, _, _, _ in logic_bench.cases()]
    assert len(set(names)) == len(names)
    for name, corner, case, args in logic_bench.cases():
        assert args[0] == f"+case={case}" and corner in ("tt", "slow", "fast")
        assert f'name == "{case}"' in text, name


# bq_lock on known window counts

def lock_windows(tmp_path, deviations):
    text = simulate(tmp_path, "lock_tb", [BENCH / "lock_tb.sv", RTL / "bq_lock.sv"],
                    [f"+deviations={','.join(map(str, deviations))}"])
    rows = re.findall(r"^window (\d+) lock ([01]) lost ([01]) timeout ([01])$", text, re.M)
    assert len(rows) == len(deviations) and "done" in text
    return [tuple(int(value) for value in row[1:]) for row in rows]


def first(rows, column):
    return next((i for i, row in enumerate(rows) if row[column]), None)


def test_lock_after_four_windows_within_one(tmp_path):
    assert first(lock_windows(tmp_path, [0, 1, -1, 0, 0]), 0) == 3


@pytest.mark.parametrize("deviations, locked_at", [
    ([1, 1, 1, 1, 0, 0, 0, 0], 6),     # the first four total 4, the last four from window 3 total 1
    ([-1, -1, -1, -1, 0, 0, 0, 0], 6),
    ([1, -1, 1, -1, 1], 3),            # boundary samples moving by one, total 0
    ([2, 0, 0, 0, 0, 0], 4),           # a window off by two restarts the count
    ([0, 0, -2, 0, 0, 0, 0, 0], 6),
])
def test_lock_needs_each_window_and_the_total_within_one(tmp_path, deviations, locked_at):
    assert first(lock_windows(tmp_path, deviations), 0) == locked_at


def test_locked_loop_with_boundary_moves_keeps_lock(tmp_path):
    rows = lock_windows(tmp_path, [0] * 4 + [1, -1] * 15)
    assert first(rows, 0) == 3 and first(rows, 1) is None and all(row[0] for row in rows[3:])


@pytest.mark.parametrize("deviations, lost_at", [
    ([0] * 4 + [0, 2], 5),
    ([0] * 4 + [0, -2], 5),
    ([0] * 4 + [1, 0, 1, 0], 6),       # a slip of half a count a window: the total reaches 2
    ([0] * 4 + [-1, 0, -1], 6),
    ([0] * 4 + [1, 0, 0, 0, 0, 0, 0, 1], 11),
])
def test_loss_of_lock_on_a_window_or_the_total_off_by_two(tmp_path, deviations, lost_at):
    rows = lock_windows(tmp_path, deviations)
    assert first(rows, 0) == 3
    assert first(rows, 1) == lost_at and rows[lost_at][0] == 0


def test_lock_wait_times_out_after_sixteen_windows(tmp_path):
    rows = lock_windows(tmp_path, [2] * 18)
    assert first(rows, 0) is None and first(rows, 2) == 15 and sum(row[2] for row in rows) == 1


# bq_edge_counter's crossing flag

@pytest.mark.parametrize("div_ps", [8040.0, 7960.0])
def test_crossing_flag_once_a_slip(tmp_path, div_ps):
    # At 0.5% off the divider edge passes the reference edge every 200 cycles, and each pass flags one
    # reference cycle (two with a sample on the edge itself).
    text = simulate(tmp_path, "crossing_tb", [BENCH / "crossing_tb.sv", RTL / "bq_edge_counter.sv", RTL / "bq_sync.sv"],
                    [f"+div_ps={div_ps}"])
    assert "done" in text
    cycles = [int(value) for value in re.findall(r"^crossing (\d+)$", text, re.M)]
    passes = [cycle for k, cycle in enumerate(cycles) if k == 0 or cycle - cycles[k - 1] > 2]
    assert abs(len(passes) - 10) <= 1
    assert all(abs(later - earlier - 200) <= 2 for earlier, later in zip(passes, passes[1:]))


def test_crossing_flag_quiet_on_the_reference_frequency(tmp_path):
    text = simulate(tmp_path, "crossing_tb", [BENCH / "crossing_tb.sv", RTL / "bq_edge_counter.sv", RTL / "bq_sync.sv"],
                    ["+div_ps=8000.0"])
    assert "done" in text and not re.search(r"^crossing", text, re.M)


# bq_seq closes the loop at a crossing

def release(tmp_path, after):
    text = simulate(tmp_path, "seq_tb", [BENCH / "seq_tb.sv", RTL / "bq_seq.sv"], [f"+crossing={after}"])
    found = re.search(r"^released (-?\d+)$", text, re.M)
    assert found and "done" in text, text
    return int(found.group(1))


@pytest.mark.parametrize("after", [1, 40, 250])
def test_preset_held_until_a_crossing(tmp_path, after):
    assert after < release(tmp_path, after) <= after + 4


@pytest.mark.parametrize("after", [0, 400])
def test_preset_released_at_the_alignment_limit_without_a_crossing(tmp_path, after):
    # The bench's sequencer waits 300 cycles at most
    assert 300 <= release(tmp_path, after) <= 304


# bq_gain on known counts

TARGET = float(re.search(r"parameter\s+real\s+TARGET\s*=\s*([0-9.]+)", (RTL / "bq_gain.sv").read_text())[1])
STEP = (160 / 61) ** (1 / 15)


def expected_code(difference, ratio):
    kvco = difference * 2 * ratio * 125 / 2048 / 0.3
    return min(15, max(0, round(math.log(TARGET / (61 * kvco)) / math.log(STEP))))


def gain(tmp_path, low, high, frac=26214):
    text = simulate(tmp_path, "gain_tb", [BENCH / "gain_tb.sv", RTL / "bq_gain.sv", RTL / "bq_meter.sv"],
                    [f"+low={low}", f"+high={high}", f"+ratio_frac={frac}"])
    found = re.search(r"^icp (\d+) fail ([01])$", text, re.M)
    assert found and "done" in text, text
    return int(found.group(1)), int(found.group(2))


@pytest.mark.parametrize("difference, frac", [(37, 26214), (25, 26214), (43, 26214), (30, 5243), (30, 47186)])
def test_gain_code_from_the_count_difference(tmp_path, difference, frac):
    code, failed = gain(tmp_path, 2048 + difference // 2 + difference % 2, 2048 - difference // 2, frac)
    assert not failed
    assert code == expected_code(difference, 14 + frac / 65536)


def test_gain_codes_at_the_plan_kvco():
    # 220 MHz/V at tt picks a code below 8; 150 and 250 MHz/V sit near codes 13 and 5
    assert expected_code(37.5, 14.4) < 8
    assert expected_code(150 / 5.859, 14.4) == 13 and expected_code(250 / 5.859, 14.4) == 5


@pytest.mark.parametrize("low, high", [(2030, 2067), (2048, 2048), (2080, 2070), (2110, 2010)])
def test_gain_fails_on_the_wrong_sign_or_out_of_reach(tmp_path, low, high):
    # Wrong sign, no difference, under 130 MHz/V and over 400 MHz/V
    assert gain(tmp_path, low, high)[1] == 1


# Reset test

def test_reset_test_finds_a_flop_without_reset(tmp_path):
    clean = simulate(tmp_path, "reset_tb", [BENCH / "reset_tb.sv", *sorted(RTL.glob("*.sv"))])
    assert logic_bench.parse_reset(clean) == 0

    broken = tmp_path / "rtl"
    shutil.copytree(RTL, broken)
    sequencer = broken / "bq_seq.sv"
    text = sequencer.read_text()
    assert "            ready       <= 1'b0;\n" in text
    sequencer.write_text(text.replace("            ready       <= 1'b0;\n", "", 1))
    found = simulate(tmp_path, "reset_tb", [BENCH / "reset_tb.sv", *sorted(broken.glob("*.sv"))])
    assert logic_bench.parse_reset(found) >= 1


# Synthesis target

def make_synth(tmp_path, folder):
    sources = " ".join(str(path) for path in sorted(folder.glob("*.sv")))
    return subprocess.run(["make", "-s", "synth", f"RTL={sources}", f"SYNTH_DIR={tmp_path / 'synth'}"],
                          cwd=ROOT, capture_output=True, text=True)


def test_synth_passes_clean_rtl(tmp_path):
    done = make_synth(tmp_path, RTL)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "module bq_ctrl" in (tmp_path / "synth" / "bq_ctrl.v").read_text()


@pytest.mark.parametrize("module, old, new", [
    ("bq_regs.sv", "            default:    rdata = 16'd0;\n", ""),
    ("bq_ctrl.sv", "        .pt        (pt),\n", "        .pt        (),\n"),
])
def test_synth_fails_on_a_latch_or_an_undriven_output(tmp_path, module, old, new):
    broken = tmp_path / "rtl"
    shutil.copytree(RTL, broken)
    text = (broken / module).read_text()
    assert old in text
    (broken / module).write_text(text.replace(old, new, 1))
    assert make_synth(tmp_path, broken).returncode != 0
