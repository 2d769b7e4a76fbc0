import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import model_measure  # noqa: E402
import model_params  # noqa: E402
from model_synthetic import synthetic  # noqa: E402

NETLIST = """* cells
.subckt bq_bias vdd vss en ib_cp ib_vco ib_div2
+ ib_obi
m1 a b c d nmos
.ends
.subckt bq_lpf in out vss
r1 in out 1k
.ends
"""


# Instances by port name

def test_instance_follows_the_port_order_and_names_free_ports():
    line = model_measure.instance(NETLIST, "bq_lpf", "lpf", out="vtune", in_="cp_out", vss="0")
    assert line == "xlpf cp_out vtune 0 bq_lpf"
    bias = model_measure.bias(NETLIST, ib_cp="icp")
    assert bias.split("\n")[0] == "xbias vdd 0 vdd icp bias_ib_vco bias_ib_div2 bias_ib_obi bq_bias"
    # pMOS diodes for the pump and VCO references, nMOS for the rest, none for a connected output
    assert "xload_ib_vco bias_ib_vco bias_ib_vco vdd vdd sg13_lv_pmos" in bias
    assert "xload_ib_obi bias_ib_obi bias_ib_obi 0 0 sg13_lv_nmos" in bias
    assert "xload_ib_cp" not in bias


def test_instance_refuses_a_missing_cell_or_port():
    with pytest.raises(model_measure.MeasureError):
        model_measure.instance(NETLIST, "bq_vco", "vco")
    with pytest.raises(model_measure.MeasureError):
        model_measure.instance(NETLIST, "bq_lpf", "lpf", tune="x")


# Readers

def test_frequency_of_a_sine_and_too_few_cycles():
    time_axis = np.arange(0, 20e-9, 2e-12)
    signal = np.sin(2 * np.pi * 3.6e9 * time_axis + 0.3)
    assert model_measure.frequency_between(time_axis, signal, 5e-9, 15e-9) == pytest.approx(3.6e9, rel=1e-5)
    with pytest.raises(model_measure.MeasureError):
        model_measure.frequency_between(time_axis, signal, 5e-9, 5.5e-9)


def test_curve_reads_each_step_window():
    vtune = np.array([0.3, 0.45, 0.6, 0.75, 0.9])
    frequency = 3.7e9 - 220e6 * (vtune - 0.3)
    ends = model_measure.window_ends(len(vtune))
    time_axis = np.arange(0, ends[-1], 2e-12)
    # Frequency held in each window, a phase that stays continuous
    index = np.clip(np.searchsorted(ends, time_axis), 0, len(vtune) - 1)
    phase = np.cumsum(frequency[index]) * 2e-12
    data = {"time": time_axis, "v(vco_p)": np.sin(2 * np.pi * phase), "v(vco_n)": -np.sin(2 * np.pi * phase)}
    assert model_measure.curve_from_record(data, len(vtune)) == pytest.approx(frequency, rel=1e-4)


def test_step_capacitance_of_a_known_capacitor():
    vtune = np.array([0.3, 0.45, 0.6])
    time_axis = np.arange(0, model_measure.window_ends(3)[-1], 1e-12)
    edges = model_measure.step_times(3)[1:]
    volts = np.full_like(time_axis, vtune[0])
    for edge, low, high in zip(edges, vtune[:-1], vtune[1:]):
        volts = np.where(time_axis > edge, low + (high - low) * np.clip((time_axis - edge) / 100e-12, 0, 1), volts)
    # 1.5 pF charged through the source, whose current into its plus terminal is the negative of it, with a
    # ripple at the oscillator's second harmonic that whole cycles cancel
    oscillator = np.sin(2 * np.pi * 3.6e9 * time_axis)
    current = 1.5e-12 * np.gradient(volts, time_axis) + 2e-9 + 1e-3 * np.sin(4 * np.pi * 3.6e9 * time_axis)
    data = {"time": time_axis, "i(vtune)": -current, "v(vco_p)": oscillator, "v(vco_n)": -oscillator}
    assert model_measure.step_capacitance(data, vtune) == pytest.approx([1.5e-12, 1.5e-12], rel=0.01)
    # the sign of the source's current matters
    assert model_measure.step_capacitance({**data, "i(vtune)": current}, vtune)[0] < 0


def test_duty_and_pulse_width_of_known_squares():
    time_axis = np.arange(0, 12e-9, 1e-12)
    period = 1 / 1.84e9
    level = ((time_axis % period) < 0.45 * period).astype(float)
    assert model_measure.duty_of(time_axis, level, 0.5, 2e-9) == pytest.approx(45.0, abs=0.2)
    # A swapped level gives the complement, not the same
    assert model_measure.duty_of(time_axis, 1 - level, 0.5, 2e-9) == pytest.approx(55.0, abs=0.2)
    pulse = ((time_axis > 6e-9) & (time_axis < 6.25e-9)).astype(float)
    assert model_measure.pulse_width(time_axis, pulse, 0.5, 5e-9) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(model_measure.MeasureError):
        model_measure.pulse_width(time_axis, pulse, 0.5, 7e-9)


def test_mmd_timing_and_a_wrong_count():
    period = 1 / 1.8e9
    time_axis = np.arange(0, 30e-9, 1e-12)
    iclock = np.sin(2 * np.pi * time_axis / period)
    edges = np.arange(1, 200) * period
    rises = edges[::model_measure.MMD_WORD] + 320e-12
    level = np.zeros_like(time_axis)
    for rise in rises:
        level[(time_axis >= rise) & (time_axis < rise + 6 * period)] = 1.2
    data = {"time": time_axis, "v(ip)": iclock, "v(in)": -iclock, "v(out)": level}
    delay, high = model_measure.mmd_timing(data, 1.2)
    assert delay == pytest.approx(320e-12, abs=3e-12)
    assert high == pytest.approx(6.0, abs=0.02)
    wrong = np.zeros_like(time_axis)
    for rise in edges[::model_measure.MMD_WORD + 1] + 320e-12:
        wrong[(time_axis >= rise) & (time_axis < rise + 6 * period)] = 1.2
    with pytest.raises(model_measure.MeasureError):
        model_measure.mmd_timing({**data, "v(out)": wrong}, 1.2)


def test_read_table_garbled_and_short(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v-sweep i(vforce)\n 3.0e-01 1.0e-04\n 6.0e-01 1.1e-04\n")
    assert model_measure.read_table(good, 1).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("v-sweep i(vforce)\n 3.0e-01 nope\n")
    with pytest.raises(model_measure.MeasureError):
        model_measure.read_table(bad, 1)
    with pytest.raises(model_measure.MeasureError):
        model_measure.read_table(good, 2)
    with pytest.raises(model_measure.MeasureError):
        model_measure.read_table(tmp_path / "missing.txt", 1)


# Fits

def test_curve_fit_returns_the_cubic():
    vtune = np.linspace(0.3, 0.9, 5)
    truth = [3.8e9, -150e6, -120e6, 40e6]
    curves = [np.polyval(truth[::-1], vtune)] * 8
    poly = model_fit.fit_curves(vtune, curves)
    assert poly[0] == pytest.approx(truth, rel=1e-6, abs=1.0)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_curves(vtune[:4], [row[:4] for row in curves])


def test_drift_in_hz_a_degree_with_its_sign():
    vtune = [0.45, 0.6, 0.75]
    cold = np.array([3.62e9, 3.60e9, 3.58e9])
    hot = cold - np.array([30e6, 33e6, 36e6])
    per_degree, poly = model_fit.fit_drift(vtune, cold, hot)
    assert per_degree == pytest.approx(-np.array([30e6, 33e6, 36e6]) / 165)
    assert np.polyval(poly[::-1], 0.6) == pytest.approx(-33e6 / 165)
    # cold and hot swapped give the opposite sign
    assert model_fit.fit_drift(vtune, hot, cold)[0][1] == pytest.approx(33e6 / 165)


def test_preset_tap_and_resistance():
    volts = np.arange(0.3, 0.91, 0.01)
    sweep = np.c_[volts, -(volts - 0.452) / 4.7e3]
    tap, resistance = model_fit.fit_preset(sweep)
    assert tap == pytest.approx(0.452, abs=1e-4)
    assert resistance == pytest.approx(4.7e3, rel=1e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_preset(np.c_[volts, (volts - 0.452) / 4.7e3])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_preset(np.c_[volts, -(volts + 0.2) / 4.7e3])


@pytest.mark.parametrize("c2", [300e-12, 30e-12])
def test_filter_fit_finds_each_value(c2):
    frequency = np.logspace(3, 8, 101)
    values = dict(c1=15e-12, r2=5.5e3, c2=c2, c3=2e-12)
    tau3 = 2e3 * 2e-12
    admittance = model_fit.filter_admittance(frequency, tau3=tau3, **values)
    v_in = 1 / admittance
    s = 2j * np.pi * frequency
    v_out = v_in / (1 + s * tau3)
    lpf = model_fit.fit_filter(frequency, v_in, v_out)
    assert lpf["c2"] == pytest.approx(c2, rel=1e-3)
    assert lpf["r2"] == pytest.approx(5.5e3, rel=1e-3)
    assert lpf["c1"] == pytest.approx(15e-12, rel=1e-3)
    assert lpf["r3"] == pytest.approx(2e3, rel=1e-3)
    assert lpf["c3"] == pytest.approx(2e-12, rel=1e-3)


def test_filter_fit_refuses_another_topology():
    frequency = np.logspace(3, 8, 101)
    s = 2j * np.pi * frequency
    v_in = 1 / (s * 300e-12) + 5e3
    with pytest.raises(model_fit.FitError):
        model_fit.fit_filter(frequency, v_in, v_in)


def test_channel_band_nearest_the_target():
    vtune = np.linspace(0.3, 0.9, 5)
    curves = np.array([[3.8e9 - 60e6 * band] * 5 for band in range(8)])
    assert model_fit.channel_band(vtune, curves) == 3
    assert model_fit.channel_band(vtune, curves[::-1]) == 4


# Parameter set

def test_parameter_file_round_numbers_and_checks(tmp_path):
    params = synthetic()
    path = tmp_path / "params.txt"
    model_params.write_params(params, path, header="generated here")
    text = path.read_text().split("\n")
    assert text[0] == "# generated here"
    assert "lpf_c2 3e-10" in text
    assert "cp_src 8 1 %.6g" % params["cp"]["source"][8][1] in text
    broken = synthetic()
    broken["cp"]["bleed"] = broken["cp"]["bleed"][:15]
    with pytest.raises(model_params.ParameterError):
        model_params.write_params(broken, path)
    broken = synthetic()
    del broken["lpf"]["c3"]
    with pytest.raises(model_params.ParameterError):
        model_params.write_params(broken, path)


def test_frequency_and_kvco_of_the_fitted_curve():
    params = synthetic()
    assert model_params.frequency(params, 3, 0.6) == pytest.approx(3.6e9)
    assert model_params.kvco(params, 3, 0.6) == pytest.approx(-220e6)
    # straight beyond the window
    assert model_params.frequency(params, 3, 1.0) == pytest.approx(3.6e9 - 220e6 * 0.4)
    assert model_params.vtune_for(params, 3, 3.6e9 - 22e6) == pytest.approx(0.7, abs=1e-4)
    assert model_params.vtune_for(params, 3, 4.0e9) is None


def test_drift_runs_sit_around_the_channel_lock_point():
    vtune = model_measure.curve_vtune(1.2)
    # Eight bands 60 MHz apart, falling 220 MHz/V
    curves = [[3.84e9 - 60e6 * band - 220e6 * (v - 0.6) for v in vtune] for band in range(8)]
    band, points = model_measure.drift_points(1.2, vtune, curves)
    # Band 4 holds 3.6 GHz at mid-window, band 3 is 60 MHz above it there
    assert band == 4
    assert points == pytest.approx([0.45, 0.6, 0.75], abs=1e-3)
    band, points = model_measure.drift_points(1.2, vtune, curves, target=3.63e9)
    assert band in (3, 4) and points[1] == pytest.approx(0.6 + (3.84e9 - 60e6 * band - 3.63e9) / 220e6, abs=1e-3)
    # A lock point near the window's edge keeps all three runs inside it
    band, points = model_measure.drift_points(1.2, vtune, [[3.6e9 - 220e6 * (v - 0.35) for v in vtune]] * 8)
    assert points == pytest.approx([0.3, 0.45, 0.6], abs=1e-3)


# The loop's reduced fit

def raw_measurements():
    """The figures that model_measure.read_results gives, for eight bands 60 MHz apart falling 220 MHz/V."""
    vdd = 1.2
    vtune = model_measure.curve_vtune(vdd)
    curves = np.array([[3.84e9 - 60e6 * band - 220e6 * (v - 0.6) - 20e6 * (v - 0.6) ** 2 for v in vtune]
                       for band in range(8)])
    volts = np.array([0.3, 0.6, 0.9])
    source = np.array([(20e-6 + 5e-6 * code) * np.array([1.02, 1.0, 0.97]) for code in range(16)])
    frequency = np.logspace(3, 8, 101)
    tau3 = 2e3 * 2e-12
    v_in = 1 / model_fit.filter_admittance(frequency, 15e-12, 5.5e3, 300e-12, 2e-12, tau3)
    sweep = np.arange(0.3, 0.91, 0.01)
    drift_vtune = np.array([0.45, 0.6, 0.75])
    cold = np.array([3.62e9, 3.60e9, 3.58e9])
    v_out = v_in / (1 + 2j * np.pi * frequency * tau3)
    # The pump 10% lower cold and 20% higher hot, the filter's R2 2% higher hot
    v_hot = 1 / model_fit.filter_admittance(frequency, 15e-12, 5.61e3, 300e-12, 2e-12, tau3)
    return {"vdd": vdd, "temp": 27.0, "vtune": vtune, "curves": curves,
            "step_capacitance": np.array([[1.4e-12 + 0.01e-12 * band * k for k in range(4)] for band in range(8)]),
            "drift_band": 4, "drift_vtune": drift_vtune, "drift_cold": cold, "drift_hot": cold - 33e6,
            "drift_temperatures": [-40, 125],
            "drift_pump_cold": (0.9 * source[8], 0.9 * 0.99 * source[8]),
            "drift_pump_hot": (1.2 * source[8], 1.2 * 0.99 * source[8]),
            "drift_filter_cold": (frequency, v_in, v_out),
            "drift_filter_hot": (frequency, v_hot, v_hot / (1 + 2j * np.pi * frequency * tau3)),
            "cp_volts": volts, "cp_source": source, "cp_sink": source * 0.99, "cp_bleed": np.full(16, 0.4e-6),
            "preset_sweeps": [np.c_[sweep, -(sweep - tap) / 4.7e3] for tap in (0.6, 0.45, 0.75)],
            "filter_frequency": frequency, "filter_in": v_in, "filter_out": v_out,
            "pfd_reset": 180e-12, "mmd_delay": 140e-12, "mmd_high": 5.9,
            "obuf_codes": [0, 16, 31], "obuf_duty": [44.0, 50.0, 57.0]}


def test_loop_fit_matches_the_full_fit_in_the_measured_band():
    raw = raw_measurements()
    full = model_fit.fit(raw, "tt")
    band = full["vco"]["channel_band"]
    reduced = {**raw, "bands": [band], "curves": raw["curves"][[band]],
               "step_capacitance": raw["step_capacitance"][[band]]}
    loop = model_fit.fit(reduced, "tt")
    assert loop["vco"]["channel_band"] == band and loop["vco"]["measured_bands"] == [band]
    assert "measured_bands" not in full["vco"]
    assert loop["vco"]["poly"][band] == pytest.approx(full["vco"]["poly"][band])
    assert loop["vco"]["step_capacitance"] == pytest.approx(full["vco"]["step_capacitance"])
    assert loop["varactor_c"] == pytest.approx(full["varactor_c"])
    for key in ("cp", "pfd", "lpf", "mmd", "obuf"):
        assert loop[key] == full[key]
    assert loop["vco"]["drift_poly"] == pytest.approx(full["vco"]["drift_poly"])


def test_pump_and_filter_at_the_drift_temperatures():
    params = model_fit.fit(raw_measurements(), "tt")
    drift = params["drift"]
    assert drift["temperatures"] == [-40, 125]
    assert drift["pump_scale"] == pytest.approx([0.9, 1.2], rel=1e-9)
    assert drift["lpf"][0]["r2"] == pytest.approx(params["lpf"]["r2"], rel=1e-3)
    assert drift["lpf"][1]["r2"] == pytest.approx(5.61e3, rel=1e-3)
    assert "unmeasured" not in params


def test_fit_without_drift_or_buffer_says_so():
    raw = {key: value for key, value in raw_measurements().items()
           if not key.startswith("drift_") and not key.startswith("obuf_")}
    params = model_fit.fit(raw, "tt")
    assert params["unmeasured"] == ["vco.drift_poly", "obuf"]
    assert "drift" not in params and params["vco"]["drift_poly"] == [0.0, 0.0, 0.0]
    assert "# not measured: vco.drift_poly, obuf" in model_fit.report(params)


def test_drift_pump_that_gives_no_current_fails():
    raw = raw_measurements()
    raw["drift_pump_hot"] = (np.zeros(3), raw["drift_pump_hot"][1])
    with pytest.raises(model_fit.FitError, match="125 C"):
        model_fit.fit(raw, "tt")


def test_loop_fit_of_another_band_than_the_nearest():
    raw = raw_measurements()
    reduced = {**raw, "bands": [2], "curves": raw["curves"][[2]], "step_capacitance": raw["step_capacitance"][[2]]}
    loop = model_fit.fit(reduced, "tt")
    assert loop["vco"]["channel_band"] == 2
    assert loop["vco"]["poly"][2] == pytest.approx(model_fit.fit(raw, "tt")["vco"]["poly"][2])
    assert model_params.frequency(loop, 2, 0.6) == pytest.approx(3.72e9, rel=1e-6)


# The scan at mid-window and the bands measured whole

def test_the_bands_of_the_logic_search():
    bands = [3.81e9, 3.75e9, 3.69e9, 3.63e9, 3.57e9, 3.52e9, 3.47e9, 3.42e9]
    assert model_measure.nearest_two(bands) == [3, 4]
    # Trials 4, 2 and 3 (3 is still too fast), then 3 and its neighbours; 3 from reset
    assert model_measure.search_bands(bands) == [2, 3, 4]
    # All bands too slow: trials 4, 2, 1, so code 0 and its one neighbour
    assert model_measure.search_bands([value - 300e6 for value in bands]) == [0, 1, 2, 3, 4]
    # All too fast: trials 4, 6, 7, and 7 with its one neighbour
    assert model_measure.search_bands([value + 300e6 for value in bands]) == [3, 4, 6, 7]


def test_derived_curves_follow_a_tank_with_a_fixed_bank_step():
    vtune = model_measure.curve_vtune(1.2)
    # An LC tank whose bank adds 40 fF a code and whose varactor falls with vtune
    inductance = 1e-9
    varactor = 1.0e-12 - 0.5e-12 * (vtune - 0.6)
    truth = np.array([1 / (2 * np.pi * np.sqrt(inductance * (1.0e-12 + 40e-15 * band + varactor)))
                      for band in range(8)])
    whole = {3: truth[3], 4: truth[4]}
    # A scan 12 MHz low in every band, which the offset puts back
    scan = truth[:, 2] - 12e6
    curves = model_measure.derived_curves(vtune, scan, whole, 12e6)
    assert curves[3] == pytest.approx(truth[3]) and curves[4] == pytest.approx(truth[4])
    assert np.max(np.abs(curves - truth)) < 1e3


def test_fit_takes_the_channel_band_among_those_measured_whole():
    raw = raw_measurements()
    # Band 5 made to look nearest from the scan alone must not become the channel band
    raw["curves"][5] = raw["curves"][4] + 1e6
    raw.update(whole_bands=[3, 4], scan=raw["curves"][:, 2] - 12e6, scan_offset=12e6,
               step_capacitance=raw["step_capacitance"][[3, 4]])
    params = model_fit.fit(raw, "tt")
    assert params["vco"]["channel_band"] == 4
    assert params["vco"]["whole_bands"] == [3, 4]
    assert params["vco"]["step_capacitance"] == pytest.approx(raw_measurements()["step_capacitance"][4])
    assert "measured_bands" not in params["vco"]
    assert any(line.startswith("# bands measured whole: 3 4") for line in model_fit.report(params))


# The loop bench's own curve

def curve_file(tmp_path, band=4, **changes):
    vtune = [0.3, 0.45, 0.6, 0.75, 0.9]
    record = {"band": band, "vtune": vtune, "vco_hz": [3.6e9 - 220e6 * (v - 0.6) - 20e6 * (v - 0.6) ** 2 for v in vtune]}
    record.update(changes)
    path = tmp_path / "curve.json"
    path.write_text(json.dumps(record))
    return path


def test_curve_file_read_and_refused(tmp_path):
    curve = model_fit.read_curve(curve_file(tmp_path), 4, 1.2)
    assert curve["band"] == 4 and len(curve["vco_hz"]) == 5
    with pytest.raises(model_fit.FitError, match="not the loop's band"):
        model_fit.read_curve(curve_file(tmp_path), 3, 1.2)
    with pytest.raises(model_fit.FitError, match="five vtune points"):
        model_fit.read_curve(curve_file(tmp_path, vtune=[0.3, 0.6, 0.9], vco_hz=[3.6e9] * 3), 4, 1.2)
    with pytest.raises(model_fit.FitError, match="tank frequency"):
        model_fit.read_curve(curve_file(tmp_path, vco_hz=[1.8] * 5), 4, 1.2)
    with pytest.raises(model_fit.FitError, match="rise"):
        model_fit.read_curve(curve_file(tmp_path, vtune=[0.9, 0.75, 0.6, 0.45, 0.3]), 4, 1.2)
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(model_fit.FitError, match="not a curve file"):
        model_fit.read_curve(tmp_path / "bad.json", 4, 1.2)


def test_fit_with_a_curve_file_gives_a_whole_parameter_set(tmp_path):
    raw = raw_measurements()
    curve = model_fit.read_curve(curve_file(tmp_path), 4, 1.2)
    reduced = {key: value for key, value in raw.items()
               if not key.startswith(("drift", "obuf", "step_capacitance"))}
    reduced.update(vtune=np.asarray(curve["vtune"]), curves=np.asarray([curve["vco_hz"]]), bands=[4],
                   varactor_steps=np.array([1.1e-12, 1.2e-12, 1.3e-12]), curve_file=True, curve_from="curve.json")
    params = model_fit.fit(reduced, "tt")
    assert params["vco"]["measured_bands"] == [4] and params["vco"]["channel_band"] == 4
    assert model_params.frequency(params, 4, 0.6) == pytest.approx(3.6e9, rel=1e-9)
    assert params["varactor_c"] == pytest.approx(1.25e-12)
    assert params["unmeasured"] == ["vco.drift_poly", "obuf"]
    assert params["vco"]["drift_poly"] == [0.0, 0.0, 0.0]
    # The blocks are those of the whole fit
    full = model_fit.fit(raw, "tt")
    for key in ("cp", "pfd", "lpf", "mmd"):
        assert params[key] == full[key]
    # It reads back and writes the model's text file
    model_params.write_json(params, tmp_path / "params.json")
    again = model_params.read_json(tmp_path / "params.json")
    model_params.write_params(again, tmp_path / "params.txt")
    assert "vco_poly 4 0" in (tmp_path / "params.txt").read_text()
    lines = model_fit.report(params)
    assert not any(line.startswith(("drift_mhz", "obuf_duty")) for line in lines)
    assert lines[-1] == "# curve of band 4 from curve.json; not measured: vco.drift_poly, obuf"


def test_the_loop_model_runs_on_a_set_from_a_curve_file(tmp_path):
    import loop_model

    raw = raw_measurements()
    curve = model_fit.read_curve(curve_file(tmp_path), 4, 1.2)
    reduced = {key: value for key, value in raw.items()
               if not key.startswith(("drift", "obuf", "step_capacitance"))}
    reduced.update(vtune=np.asarray(curve["vtune"]), curves=np.asarray([curve["vco_hz"]]), bands=[4],
                   varactor_steps=np.array([1.1e-12, 1.2e-12, 1.3e-12]), curve_file=True)
    model_params.write_json(model_fit.fit(reduced, "tt"), tmp_path / "p.json")
    params = model_params.read_json(tmp_path / "p.json")
    middle = {"vtune": 0.6, "cp_out": 0.6, "xlpf.mid": 0.6}
    record = loop_model.run_loop(params, tmp_path / "loop", "curve", middle, cycles=50, band=4)
    assert len(record["reference"]) >= 50 and record["compliance_errors"] == 0
