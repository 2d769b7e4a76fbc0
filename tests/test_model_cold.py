import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_cold  # noqa: E402
from model_synthetic import KVCO, synthetic  # noqa: E402
from spicerun import Corner  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def corner_in(tmp_path, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return Corner("tt", 1.2, 27.0, path, tmp_path / "netlist.spice", tmp_path)


def test_moved_corner_has_its_own_header_and_folder(tmp_path):
    corner = corner_in(tmp_path)
    cold = model_cold.at_temperature(corner, -40.0, "cold")
    assert cold.temp == -40.0 and cold.folder == tmp_path / "cold" and cold.netlist == corner.netlist
    text = cold.header.read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text and ".param vdd=1.2" in text
    assert corner.header.read_text() == HEADER
    assert model_cold.at_temperature(corner, 27.0, "same") is corner


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 125\n"])
def test_header_without_one_temperature_line_fails(tmp_path, header):
    with pytest.raises(model_bench.BenchError, match=".temp"):
        model_cold.at_temperature(corner_in(tmp_path, header), 125.0, "hot")


def test_lock_point_in_the_held_band_and_a_band_that_misses():
    params = synthetic()
    # Band 3 holds 3.6 GHz at mid-window and 3.622 GHz 0.1 V lower
    vtune, kvco = model_cold.lock_point(params, 3, 3.6e9)
    assert vtune == pytest.approx(0.6, abs=1e-4) and kvco == pytest.approx(KVCO)
    vtune, _ = model_cold.lock_point(params, 3, 3.6e9 + 22e6)
    assert vtune == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(model_bench.BenchError, match="band 0"):
        model_cold.lock_point(params, 0, 3.6e9)
