import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402
import mash  # noqa: E402
from model_synthetic import CENTRE, KVCO, modified, synthetic  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

MIDDLE = {"vtune": 0.6, "cp_out": 0.6, "xlpf.mid": 0.6}


def filter_matrix(params):
    lpf = params["lpf"]
    g2, g3 = 1 / lpf["r2"], 1 / lpf["r3"]
    c3 = lpf["c3"] + params["varactor_c"]
    return np.array([[-(g2 + g3) / lpf["c1"], g2 / lpf["c1"], g3 / lpf["c1"]],
                     [g2 / lpf["c2"], -g2 / lpf["c2"], 0],
                     [g3 / c3, 0, -g3 / c3]])


def test_open_filter_relaxes_exactly(tmp_path):
    params = synthetic()
    start = {"cp_out": 0.8, "xlpf.mid": 0.5, "vtune": 0.65}
    record = loop_model.run_loop(params, tmp_path, "relax", start, cycles=40, pump_scale=0.0)
    matrix = filter_matrix(params)
    state = np.array([start["cp_out"], start["xlpf.mid"], start["vtune"]])
    # The filter state is set 1 ps in
    expected = [(expm(matrix * (edge - 1e-12)) @ state)[2] for edge in record["reference"]]
    assert record["vtune"] == pytest.approx(expected, abs=2e-6)
    # Charge is kept, so all three nodes end at the charge-weighted mean
    lpf = params["lpf"]
    weights = np.array([lpf["c1"], lpf["c2"], lpf["c3"] + params["varactor_c"]])
    assert (expm(matrix * 1e-3) @ state)[2] == pytest.approx(weights @ state / weights.sum(), abs=1e-9)


@pytest.mark.parametrize("vtune, sign", [(0.6, 0), (0.7, 1), (0.5, -1)])
def test_divider_periods_follow_the_words_and_the_negative_kvco(tmp_path, vtune, sign):
    params = synthetic()
    start = {"vtune": vtune, "cp_out": vtune, "xlpf.mid": vtune}
    record = loop_model.run_loop(params, tmp_path, "open", start, cycles=30, pump_scale=0.0)
    frequency = CENTRE + KVCO * (vtune - 0.6)
    periods = np.diff(record["divider"])
    words = record["words"][:-1]
    assert periods == pytest.approx(words * 2 / frequency, abs=2e-15)
    assert set(words) <= {13, 14, 15, 16} and len(set(words)) > 1
    # A higher vtune gives a lower frequency and longer periods
    assert np.sign(round(np.mean(periods / words) * CENTRE / 2 - 1, 6)) == sign


def test_closed_loop_settles_at_the_bleed_offset(tmp_path):
    record = loop_model.run_loop(synthetic(), tmp_path, "lock", MIDDLE, cycles=2500)
    error = record["pfd_error"][-500:]
    # The bleed sinks 10% of the pump current all period, so the divider leads by 10% of 8 ns
    assert np.mean(error) == pytest.approx(800e-12, abs=15e-12)
    assert np.min(error) > 0
    assert record["compliance_errors"] == 0
    print(f"model_cycles_per_second = {record['cycles_per_second']:.0f}")


def test_a_weaker_bleed_moves_the_offset(tmp_path):
    params = synthetic()
    params["cp"]["bleed"] = [value / 2 for value in params["cp"]["bleed"]]
    record = loop_model.run_loop(params, tmp_path, "bleed", MIDDLE, cycles=2500)
    assert np.mean(record["pfd_error"][-500:]) == pytest.approx(400e-12, abs=15e-12)


def corrected(result, lead):
    """PFD error of each cycle after the step, less the MASH phase, against the lock offset."""
    period = 2 / CENTRE
    errors = []
    for edge in result["reference"]:
        index = int(np.argmin(np.abs(result["divider_all"] - edge)))
        phase = np.sum(result["words_all"][:index] - mash.mean_ratio(mash.FRAC_14_4, 14)) * period
        errors.append(edge - result["divider_all"][index] + phase)
    return np.array(errors) - lead


def test_phase_step_with_no_loop_half_and_full_pump(tmp_path):
    responses = {}
    for scale in (0.0, 0.5, 1.0):
        result = loop_model.phase_step(synthetic(), tmp_path / f"scale{scale}", MIDDLE, 0, 39424, mash.LFSR_SEED,
                                       800, 1000, 5, 40, pump_scale=scale)
        assert len(result["reference"]) == 41
        assert np.all(np.diff(result["reference"]) > 0)
        responses[scale] = corrected(result, 800e-12)
    # With no loop the step stays, and the full pump corrects it faster than half of it
    open_loop, half, full = responses[0.0], responses[0.5], responses[1.0]
    assert np.ptp(open_loop) < 60e-12
    assert half[-1] < open_loop[-1] - 100e-12
    assert full[-1] < half[-1] - 50e-12


def test_run_refuses_a_broken_parameter_set_and_a_missing_start(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.phase_step(synthetic(), tmp_path, {"vtune": 0.6}, 0, 0, mash.LFSR_SEED, 800, 0, 0, 10)
    broken = modified(synthetic(), **{"lpf.c2": float("nan")})
    with pytest.raises(Exception):
        loop_model.run_loop(broken, tmp_path, "broken", MIDDLE, cycles=10)


def test_record_reader_fails_on_garbled_lines(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("r 8000.0 0.6\nd 7800.0 14\nr 16000.0 0.6\nd 15600.0 15\n")
    record = loop_model.read_record(path)
    assert record["reference"] == pytest.approx([8e-9, 16e-9])
    assert list(record["words"]) == [14, 15]
    path.write_text("r 8000.0 0.6\nd 7800.0 fourteen\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_record(path)
    with pytest.raises(loop_model.ModelError):
        loop_model.read_record(tmp_path / "missing.txt")


def test_model_fails_on_a_compliance_error_when_vtune_rails(tmp_path):
    # Half a band away the loop drives vtune past the window, which the pump model flags
    params = modified(synthetic(), **{"vco.poly": [[CENTRE + 300e6 - KVCO * 0.6, KVCO, 0, 0]] * 8})
    with pytest.raises(loop_model.ModelError, match="outside 0.3 V to vdd - 0.3 V"):
        loop_model.run_loop(params, tmp_path, "rail", MIDDLE, cycles=600)
    # A bench that counts the assertions gets the run and its count instead
    log, _ = loop_model.run_model(tmp_path, tmp_path / "rail.vvp", ["+params=rail.params", "+vin=0.6", "+vmid=0.6",
                                                                     "+vout=0.6"], count_assertions=True)
    assert int(re.search(r"compliance_errors (\d+)", log)[1]) > 0
