import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gmid  # noqa: E402


# Published design point: 90 ohm of tank resistance with alpha 2.7 needs 30 mS
def test_published_start_up_point():
    assert gmid.start_up_gm(90.0, 2.7) == pytest.approx(30e-3, rel=1e-12)


@pytest.mark.parametrize("r_tank, alpha", [(0.0, 2.7), (-90.0, 2.7), (90.0, 1.0), (90.0, float("nan"))])
def test_start_up_rejects_bad_input(r_tank, alpha):
    with pytest.raises(ValueError):
        gmid.start_up_gm(r_tank, alpha)


def test_tank_frequency_known_answer():
    assert gmid.tank_frequency(1e-9, 1e-12) == pytest.approx(5.0329212e9, rel=1e-7)
    assert gmid.tank_capacitance(1e-9, 5.0329212e9) == pytest.approx(1e-12, rel=1e-7)
    with pytest.raises(ValueError):
        gmid.tank_frequency(1e-9, 0.0)


def test_phase_noise_known_answer():
    # gamma 1, 300 K, Q 10, gm/ID 10 /V, I_D 1 mA, 3.6 GHz carrier, 1 MHz offset, worked by hand
    value = gmid.phase_noise_1f2(1.0, 300.0, 10.0, 10.0, 1e-3, 3.6e9, 1e6)
    assert value == pytest.approx(8.278074e-13, rel=1e-6)
    assert gmid.to_dbc(value) == pytest.approx(-120.82, abs=0.01)


def test_phase_noise_scaling():
    base = gmid.to_dbc(gmid.phase_noise_1f2(1.0, 300.0, 10.0, 10.0, 1e-3, 3.6e9, 1e6))
    twice_current = gmid.to_dbc(gmid.phase_noise_1f2(1.0, 300.0, 10.0, 10.0, 2e-3, 3.6e9, 1e6))
    twice_q = gmid.to_dbc(gmid.phase_noise_1f2(1.0, 300.0, 20.0, 10.0, 1e-3, 3.6e9, 1e6))
    twice_offset = gmid.to_dbc(gmid.phase_noise_1f2(1.0, 300.0, 10.0, 10.0, 1e-3, 3.6e9, 2e6))
    assert twice_current - base == pytest.approx(-3.0103, abs=1e-3)
    assert twice_q - base == pytest.approx(-6.0206, abs=1e-3)
    assert twice_offset - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("bad", [dict(drain_current=-1e-3), dict(q_tank=0.0), dict(gamma=-1.0)])
def test_phase_noise_rejects_bad_input(bad):
    inputs = dict(gamma=1.0, temp_k=300.0, q_tank=10.0, gm_over_id=10.0, drain_current=1e-3,
                  carrier=3.6e9, offset=1e6)
    inputs.update(bad)
    with pytest.raises(ValueError):
        gmid.phase_noise_1f2(**inputs)


def test_coil_resistance_gives_q_10():
    # without end capacitance the answer is omega L / Q
    assert gmid.coil_series_resistance(1.64e-9, 0.0) == pytest.approx(3.7096, rel=1e-4)
    # with it, the differential impedance of the pi model must still have Q 10
    omega = 2 * math.pi * 3.6e9
    resistance = gmid.coil_series_resistance(1.64e-9, 32.8e-15)
    series = resistance + 1j * omega * 1.64e-9
    shunt = 1 / (1j * omega * 32.8e-15 / 2)
    z = series * shunt / (series + shunt)
    assert z.imag / z.real == pytest.approx(10.0, rel=1e-6)


def test_amplitude_and_leeson():
    assert gmid.current_limited_amplitude(1e-3, 500.0) == pytest.approx(4 / math.pi * 0.5, rel=1e-12)
    # Leeson with F 2, 300 K, Q 10, 0.5 V on 500 ohm, 3.6 GHz at 1 MHz, worked by hand
    value = gmid.leeson(2.0, 300.0, 10.0, 0.5, 500.0, 3.6e9, 1e6)
    assert value == pytest.approx(2 * 2 * 1.380649e-23 * 300 / 2.5e-4 * 180 ** 2, rel=1e-9)


def test_records_parse():
    log = "noise\nOP n0 1.5e-3\nOP p0 2e-4\n"
    assert gmid.parse_records(log, "OP", ["n0", "p0"], 1) == {"n0": [1.5e-3], "p0": [2e-4]}


@pytest.mark.parametrize("log", [
    "OP n0 1.5e-3\n",                       # p0 missing
    "OP n0 1.5e-3\nOP p0 abc\n",            # garbled number
    "OP n0 1.5e-3\nOP p0 nan\n",            # not finite
    "OP n0 1.5e-3\nOP n0 1.6e-3\nOP p0 2e-4\n",  # twice
    "",                                     # nothing at all
])
def test_records_missing_or_garbled_fail(log):
    with pytest.raises(gmid.GmidError):
        gmid.parse_records(log, "OP", ["n0", "p0"], 1)


def test_drawn_values_read_cells():
    text = ("xmn1 outp outn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=15 rfmode=1\n"
            "xmp1 outp outn top top sg13_lv_pmos w=10u l=0.13u ng=4 m=30 rfmode=1\n"
            "l1 p mid 1.64n\n")
    values = gmid.drawn_values(text)
    assert values["width_n"] == pytest.approx(150e-6)
    assert values["width_p"] == pytest.approx(300e-6)
    assert values["inductance"] == pytest.approx(1.64e-9)
    with pytest.raises(gmid.GmidError):
        gmid.drawn_values(text.replace("xmp1", "xmq1"))
    with pytest.raises(gmid.GmidError):
        gmid.drawn_values(text.replace("l1 p mid 1.64n", ""))


def test_unknown_corner_and_missing_header_fail(monkeypatch, tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_corner("hot")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.sp"))
    with pytest.raises(gmid.GmidError):
        gmid.header_lines(gmid.read_corner("slow"))


def test_bad_option_fails():
    with pytest.raises(SystemExit):
        gmid.main(["--alpha", "2.0", "--no-check"])
    with pytest.raises(SystemExit):
        gmid.main(["--q-tuning", "nan", "--no-check"])


# ngspice: runs the kit's models at the slow corner, about 5 s
def test_ngspice_sweep_slow(tmp_path):
    if not shutil.which("ngspice") or not (os.environ.get("PDK_ROOT") or os.environ.get("SIGNOFF_HEADER")):
        pytest.fail("ngspice and the kit (PDK_ROOT) are needed for this check")
    curves = gmid.sweep(gmid.read_corner("slow"), tmp_path)
    for kind in ("n", "p"):
        curve = curves[kind]
        # gm/ID falls as the current density rises, from weak inversion to strong
        assert curve.gm_over_id[0] > 18 and curve.gm_over_id[-1] < 6
        assert np.all(np.diff(curve.id_per_w) > 0)
        assert 0.5 < curve.at(13.0, "gamma") < 2.0
    # the nMOS carries more current than the pMOS at the same gm/ID and width
    assert curves["n"].at(13.0, "id_per_w") > 1.5 * curves["p"].at(13.0, "id_per_w")
