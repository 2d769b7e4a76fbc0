import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vco_noise as vn  # noqa: E402
from spicerun import SimulationError  # noqa: E402

KT = 1.380649e-23 * 300
F0 = 3.6e9
PHASES = 2 * np.pi * np.arange(16) / 16


def tank_case(resistance=400.0, capacitance=1.2e-12, amplitude=0.4):
    """Parallel LC tank with a resistor: v = A sin(theta), so a charge dq at theta moves the phase by
    cos(theta) dq / (C A), and the resistor's current noise is 4kT/R."""
    sensitivities = np.zeros((len(PHASES), 3))
    sensitivities[:, 0] = np.cos(PHASES) / (capacitance * amplitude)
    white = np.zeros((len(PHASES), 3, 3))
    white[:, 0, 0] = 4 * KT / resistance
    return sensitivities, {("r", "thermal"): {"carrier": white, "offset": white}}


def leeson(resistance=400.0, capacitance=1.2e-12, amplitude=0.4, offset=1e6):
    # 2kT/Ps (f0 / 2 Q df)^2 with Ps = A^2 / 2R and Q = w0 R C
    power = amplitude ** 2 / (2 * resistance)
    quality = 2 * math.pi * F0 * resistance * capacitance
    return 2 * KT / power * (F0 / (2 * quality * offset)) ** 2


def test_tank_with_resistor_gives_leeson():
    sensitivities, matrices = tank_case()
    noise = vn.combine(sensitivities, matrices, F0)
    assert 10 * math.log10(noise.density(1e6)) == pytest.approx(10 * math.log10(leeson()), abs=0.01)
    assert noise.dbc(1e6, carrier=F0) == pytest.approx(10 * math.log10(leeson()), abs=0.01)


def test_tank_scales_with_resistor_and_offset():
    sensitivities, matrices = tank_case(resistance=200.0)
    noise = vn.combine(sensitivities, matrices, F0)
    assert noise.density(1e6) == pytest.approx(leeson(resistance=200.0), rel=1e-6)
    # half the resistance: twice the current noise but half the Q squared twice over
    assert leeson(resistance=200.0) / leeson(resistance=400.0) == pytest.approx(2.0)
    assert noise.density(2e6) == pytest.approx(noise.density(1e6) / 4, rel=1e-9)


def test_carrier_moves_by_twenty_log():
    sensitivities, matrices = tank_case()
    noise = vn.combine(sensitivities, matrices, 3.8e9)
    assert noise.dbc(1e6, carrier=3.6e9) - noise.dbc(1e6, carrier=3.8e9) == pytest.approx(20 * math.log10(3.6 / 3.8))


def flicker_case(offset_isf, tail_sign):
    """One device whose flicker current enters the tank node and leaves the tail node (or enters both)."""
    sensitivities = np.zeros((len(PHASES), 3))
    sensitivities[:, 0] = offset_isf + np.cos(PHASES)
    sensitivities[:, 2] = 0.5
    current = np.array([1.0, 0.0, tail_sign])
    flicker = np.broadcast_to(np.outer(current, current), (len(PHASES), 3, 3)).copy()
    return sensitivities, {("m", "flicker"): {"carrier": np.zeros_like(flicker), "offset": flicker}}


@pytest.mark.parametrize("tail_sign, expected_mean", [(-1.0, 0.3 - 0.5), (1.0, 0.3 + 0.5)])
def test_flicker_uses_the_signed_mean(tail_sign, expected_mean):
    sensitivities, matrices = flicker_case(0.3, tail_sign)
    noise = vn.combine(sensitivities, matrices, F0)
    omega = 2 * math.pi * 1e6
    assert noise.flicker["m"] == pytest.approx(expected_mean ** 2 / (2 * omega ** 2), rel=1e-9)
    assert noise.white.get("m", 0.0) == 0


def test_low_frequency_noise_counts_through_the_mean_alone():
    # A white generator that reaches the tail node only at low frequency, as the bias does through the tail
    # mirror, and one that reaches the tank only near the carrier, whose dc term is then left out.
    sensitivities, _ = flicker_case(0.3, 1.0)
    tail = np.zeros((len(PHASES), 3, 3))
    tail[:, 2, 2] = 4.0
    tank = np.zeros((len(PHASES), 3, 3))
    tank[:, 0, 0] = 9.0
    matrices = {("bias", "idid"): {"carrier": np.zeros_like(tail), "offset": tail},
                ("coupled", "thermal"): {"carrier": tank, "offset": np.zeros_like(tank)}}
    noise = vn.combine(sensitivities, matrices, F0)
    omega = 2 * math.pi * 1e6
    assert noise.white["bias"] == pytest.approx((0.5 * 2) ** 2 / (2 * omega ** 2), rel=1e-9)
    assert noise.white["coupled"] == pytest.approx(9.0 * 0.5 / (2 * omega ** 2), rel=1e-9)
    assert noise.flicker == {}


def test_flicker_corner_and_shares():
    sensitivities, matrices = tank_case()
    flicker_sens, flicker_matrices = flicker_case(1e11, -1.0)
    matrices.update(flicker_matrices)
    # the flicker device sees the tank node's sensitivity here too
    noise = vn.combine(sensitivities, matrices, F0)
    assert noise.corner == pytest.approx(1e6 * noise.flicker["m"] / noise.white["r"])
    shares = noise.shares()
    assert shares["r"] + shares["m"] == pytest.approx(1.0)


def six_outputs(current):
    pairs = {"p": current[0], "n": current[1], "t": current[2], "pn": current[0] - current[1],
             "pt": current[0] - current[2], "nt": current[1] - current[2]}
    return {key: value ** 2 for key, value in pairs.items()}


@pytest.mark.parametrize("current", [np.array([2.0, -1.0, 0.5]), np.array([-0.5, 1.0, -2.0])])
def test_correlation_and_signed_current(current):
    matrix = vn.correlation(six_outputs(current))
    assert np.allclose(matrix, np.outer(current, current))
    reference = int(np.argmax(np.abs(current)))
    signed = vn.rank_one(matrix, reference)
    assert np.allclose(signed, current * np.sign(current[reference]))
    assert vn.rank_one(np.zeros((3, 3)), 0).tolist() == [0, 0, 0]


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    edges, rising = vn.crossings(time, np.sin(2 * np.pi * 4e9 * time + 0.3))
    expected = (np.arange(1, 9) * np.pi - 0.3) / (2 * np.pi * 4e9)
    assert np.allclose(edges, expected, atol=1e-16)
    assert rising.tolist() == [False, True] * 4
    with pytest.raises(SimulationError):
        vn.crossings(time[::-1], np.sin(time))


def test_kick_times_step_through_the_cycle():
    period = 1 / 3.6e9
    times = vn.kick_times(10e-9, period, 24)
    phase = (times - 10e-9) / period % 1
    assert np.allclose(np.diff(phase), 1 / 24)
    assert np.all(np.diff(times) > vn.SPACING - period / 2)


def record(kicks, steps, fast, slow, taus=(0.4e-9, 5e-9), period=1 / 3.6e9, stop=None):
    stop = kicks[-1] + 12e-9 if stop is None else stop
    time = np.arange(0, stop, period / 2) + period / 7
    shift = np.zeros_like(time)
    for kick, step, b, c in zip(kicks, steps, fast, slow):
        lag = time - kick
        after = lag > 0
        shift += after * (step + b * np.exp(-np.where(after, lag, 0) / taus[0]) + c * np.exp(-np.where(after, lag, 0) / taus[1]))
    return time, shift


def test_tail_fit_recovers_final_steps():
    generator = np.random.default_rng(7)
    kicks = vn.kick_times(10e-9, 1 / 3.6e9, 24)
    steps = generator.normal(0, 3e-3, 24)
    fast = generator.normal(0, 2e-3, 24)
    slow = generator.normal(0, 1e-3, 24)
    time, shift = record(kicks, steps, fast, slow)
    found, taus, residual = vn.tail_fit(time, shift, kicks)
    assert taus == pytest.approx((0.4e-9, 5e-9), rel=1e-3)
    assert np.allclose(found, steps, atol=1e-6)
    assert residual < 1e-8


def test_tail_fit_recovers_final_steps_of_the_whole_schedule():
    # Both groups of kicks as the bench places them, with slow tails several kick spacings long
    plan = vn.schedule(1 / 3.6e9)
    kicks = np.r_[plan.tank, plan.tail]
    generator = np.random.default_rng(11)
    steps = generator.normal(0, 3e-3, len(kicks))
    fast = generator.normal(0, 2e-3, len(kicks))
    slow = generator.normal(0, 1e-3, len(kicks))
    time, shift = record(kicks, steps, fast, slow, taus=(0.4e-9, 3e-9), stop=plan.stop)
    found, taus, _ = vn.tail_fit(time, shift, kicks)
    assert taus == pytest.approx((0.4e-9, 3e-9), rel=1e-3)
    assert np.allclose(found, steps, atol=1e-6)
    assert 20 <= len(kicks) <= 50


def test_tail_fit_is_not_the_window_value():
    # A slow tail that is far from settled at the next kick must still be counted in full.
    kicks = vn.kick_times(10e-9, 1 / 3.6e9, 12)
    steps = np.full(12, 1e-3)
    time, shift = record(kicks, steps, np.zeros(12), np.full(12, 1e-3))
    found, _, _ = vn.tail_fit(time, shift, kicks)
    assert np.allclose(found, 1e-3, atol=1e-7)


def test_fourier_fit_through_uneven_phases():
    generator = np.random.default_rng(3)
    phases = np.sort(generator.uniform(0, 2 * np.pi, 24))
    phases[::3] = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    values = 0.2 - 0.7 * np.cos(phases) + 0.1 * np.sin(2 * phases)
    series = vn.fourier_fit(phases, values, 4)
    assert series.mean == pytest.approx(0.2)
    assert series(1.0) == pytest.approx(0.2 - 0.7 * math.cos(1.0) + 0.1 * math.sin(2.0))
    assert series.rms == pytest.approx(math.sqrt(0.2 ** 2 + (0.7 ** 2 + 0.1 ** 2) / 2))


def test_fourier_fit_refuses_clustered_kicks():
    phases = np.linspace(0, np.pi, 24)
    with pytest.raises(SimulationError):
        vn.fourier_fit(phases, np.cos(phases), 4)
    with pytest.raises(SimulationError):
        vn.fourier_fit(phases[:6], np.cos(phases[:6]), 4)


def test_tank_samples_give_outn_half_a_cycle_later():
    series = vn.Series(np.array([0.1, 1.0, 0.0, 0.0, 0.3]))
    isf = vn.Sensitivity(series, vn.Series(np.array([-0.5, 0, 0])), (0.4e-9, 5e-9), 0.0)
    tank, other, tail = isf.nodes(0.4)
    assert tank == pytest.approx(0.1 + math.cos(0.4) + 0.3 * math.sin(0.8))
    assert other == pytest.approx(0.1 + math.cos(0.4 + math.pi) + 0.3 * math.sin(0.8 + 2 * math.pi))
    assert tail == pytest.approx(-0.5)


@pytest.mark.parametrize("vector, device", [
    ("onoise_n.xvco.xmn1.nsg13_lv_nmos", "xvco.xmn1"),
    ("onoise_n.xbias.xrz.nr1", "xbias.xrz"),
    ("onoise_r.xcoil.r1", "xcoil.r1"),
    ("onoise_r1", "r1"),
])
def test_device_names(vector, device):
    assert vn.device_name(vector) == device


def write_noise(path, vectors):
    names = ["frequency"] + [name for name, _ in vectors]
    table = np.array([[1e6, 3.6e9]] + [values for _, values in vectors]).T
    header = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def noise_vectors(spoil=None):
    flicker, thermal, gate = np.array([3.0, 0.05]), np.array([1.0, 1.0]), np.array([0.5, 0.5])
    body, ends = np.array([0.2, 0.01]), np.array([0.4, 0.4])
    device = np.sqrt(flicker ** 2 + thermal ** 2 + gate ** 2)
    resistor = np.sqrt(body ** 2 + ends ** 2)
    coil = np.array([0.7, 0.7])
    vectors = [("onoise_n.xvco.xmn1.nsg13_lv_nmos", device),
               ("onoise_n.xvco.xmn1.nsg13_lv_nmos_flicker", np.zeros(2)),
               ("onoise_n.xvco.xmn1.nsg13_lv_nmos_flicker", flicker),
               ("onoise_n.xvco.xmn1.nsg13_lv_nmos_idid", thermal),
               ("onoise_n.xvco.xmn1.nsg13_lv_nmos_igig", gate),
               ("onoise_n.xbias.xrz.nr1", resistor),
               ("onoise_n.xbias.xrz.nr1_body 1/f noise", body),
               ("onoise_n.xbias.xrz.nr1_end 1 resistance thermal noise", ends),
               ("onoise_r.xcoil.r1", coil),
               ("onoise_r.xcoil.r1_thermal", coil),
               ("onoise_spectrum", np.sqrt(device ** 2 + resistor ** 2 + coil ** 2))]
    if spoil == "generator":
        vectors[3] = (vectors[3][0], 2 * thermal)
    if spoil == "spectrum":
        vectors[-1] = ("onoise_spectrum", 2 * vectors[-1][1])
    if spoil == "plot":
        vectors = vectors[:-1]
    return vectors


def test_generators_split_flicker_from_white(tmp_path):
    write_noise(tmp_path / "noise.raw", noise_vectors())
    found = vn.generators(tmp_path / "noise.raw")
    assert set(found) == {("xvco.xmn1", "flicker"), ("xvco.xmn1", "idid"), ("xvco.xmn1", "igig"),
                          ("xbias.xrz", "body 1/f noise"), ("xbias.xrz", "end 1 resistance thermal noise"),
                          ("xcoil.r1", "thermal")}
    assert np.allclose(found["xvco.xmn1", "flicker"], [9.0, 0.0025])
    assert np.allclose(found["xvco.xmn1", "igig"], [0.25, 0.25])
    assert np.allclose(found["xbias.xrz", "body 1/f noise"], [0.04, 0.0001])
    assert np.allclose(found["xcoil.r1", "thermal"], [0.49, 0.49])
    assert [vn.is_flicker(generator) for _, generator in sorted(found)] == [True, False, False, True, False, False]


@pytest.mark.parametrize("spoil", ["generator", "spectrum", "plot"])
def test_generators_refuse_a_garbled_file(tmp_path, spoil):
    write_noise(tmp_path / "noise.raw", noise_vectors(spoil))
    with pytest.raises(SimulationError):
        vn.generators(tmp_path / "noise.raw")


def test_core_current_over_whole_cycles():
    time = np.linspace(0, 10e-9, 100001)
    swing = np.sin(2 * np.pi * 3.6e9 * time)
    data = {"time": time, "v(outp)": swing, "v(outn)": -swing,
            "i(vmvco)": 1.9e-3 + 0.4e-3 * np.sin(4 * np.pi * 3.6e9 * time), "i(vmib)": np.full_like(time, 4e-5)}
    assert vn.core_current(data) == pytest.approx(1.86e-3, rel=1e-4)
    with pytest.raises(SimulationError):
        vn.core_current({key: value[:5000] for key, value in data.items()})


def test_choice_of_band_and_vtune():
    frequencies = [3.82e9, 3.75e9, 3.68e9, 3.62e9, 3.55e9, 3.49e9, 3.43e9, 3.37e9]
    band, vtune = vn.choose(frequencies, 1.14)
    assert band == 3
    # Kvco is negative, so a band that runs fast needs a higher vtune
    assert vtune == pytest.approx(0.57 + 0.02e9 / 220e6, abs=1e-6)
    band, vtune = vn.choose(list(reversed(frequencies)), 1.14)
    assert band == 4
    assert vn.choose([4.5e9] * 8, 1.14)[1] == pytest.approx(1.14 - 0.3)
