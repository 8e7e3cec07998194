import math
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit as fit
from meas.common import MeasurementError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(20e9, 36e9, 161)


def known_forward(gm=-0.6, tau=3e-12):
    return {"gm": gm, "tau": tau, "f1": 25.5e9, "q1": 4.0, "f2": 29.0e9, "q2": 2.5}


def sorted_resonators(p):
    return sorted([(p["f1"], p["q1"]), (p["f2"], p["q2"])])


# FORWARD PATH
@pytest.mark.parametrize("gm", [-0.6, 0.6, 1.2])
def test_band_pass_recovered(gm):
    known = known_forward(gm)
    fitted = fit.fit_forward(FREQUENCY, fit.forward(FREQUENCY, known))
    for (f, q), (f_true, q_true) in zip(sorted_resonators(fitted), sorted_resonators(known)):
        assert f == pytest.approx(f_true, rel=1e-3)
        assert q == pytest.approx(q_true, rel=1e-2)
    assert fitted["rms_error_db"] < 0.01
    response = fit.forward(np.array([fit.F0]), fitted)[0]
    target = fit.forward(np.array([fit.F0]), known)[0]
    assert abs(response / target - 1) < 1e-6


def test_band_pass_sign_and_scale_kept():
    known = known_forward()
    plain = fit.fit_forward(FREQUENCY, fit.forward(FREQUENCY, known))
    flipped = fit.fit_forward(FREQUENCY, -fit.forward(FREQUENCY, known))
    doubled = fit.fit_forward(FREQUENCY, 2 * fit.forward(FREQUENCY, known))
    f0 = np.array([fit.F0])
    assert fit.forward(f0, flipped)[0] == pytest.approx(-fit.forward(f0, plain)[0], rel=1e-6)
    assert abs(doubled["gm"]) == pytest.approx(2 * abs(plain["gm"]), rel=1e-3)


def test_exact_phase_over_the_whole_circle():
    for degrees in range(-175, 180, 25):
        target = 0.5 * np.exp(1j * math.radians(degrees))
        gm, tau = fit.exact_at_f0(target, fit.F0, 3.0, fit.F0, 3.0)
        p = {"gm": gm, "tau": tau, "f1": fit.F0, "q1": 3.0, "f2": fit.F0, "q2": 3.0}
        # tau has a floor of 1e-16 s, 0.002 degrees at f0
        assert fit.forward(np.array([fit.F0]), p)[0] == pytest.approx(target, rel=1e-4)
        assert tau > 0


# PORTS AND REVERSE PATH
def test_port_recovered():
    known = {"g": 9.5e-3, "c": 40e-15, "gl": 0.2}
    fitted = fit.fit_port(FREQUENCY, fit.port(FREQUENCY, known))
    assert fitted["g"] == pytest.approx(known["g"], rel=1e-3)
    assert fitted["c"] == pytest.approx(known["c"], rel=1e-2)
    assert fitted["gl"] == pytest.approx(known["gl"], rel=1e-2)


def test_capacitive_port_needs_no_branch():
    known = {"g": 5e-3, "c": 20e-15, "gl": 0.0}
    fitted = fit.fit_port(FREQUENCY, fit.port(FREQUENCY, known))
    assert fitted["c"] == pytest.approx(20e-15, rel=1e-2)
    assert fitted["gl"] == pytest.approx(0.0, abs=1e-4)


def test_active_port_fails():
    fitted = fit.fit_port(FREQUENCY, fit.port(FREQUENCY, {"g": -1e-3, "c": 20e-15, "gl": 0.0}))
    assert fitted["g"] == pytest.approx(-1e-3, rel=1e-3)
    params = {f"{mode}_g{side}": 0.01 for mode in ("tx", "rx") for side in ("com", "ant")}
    fit.check_passive(params)
    params["rx_gant"] = fitted["g"]
    with pytest.raises(MeasurementError):
        fit.check_passive(params)


def test_reverse_recovered():
    y = 3e-7 + 2j * math.pi * FREQUENCY * (-2e-18)
    assert fit.fit_reverse(FREQUENCY, y) == pytest.approx({"g": 3e-7, "c": -2e-18}, rel=1e-6)


def known_mode(mode):
    params = {f"{mode}_{key}": value for key, value in known_forward(-0.8).items()}
    params.update({f"{mode}_gcom": 9e-3, f"{mode}_ccom": 10e-15, f"{mode}_glcom": 0.05,
                   f"{mode}_gant": 5e-3, f"{mode}_cant": 60e-15, f"{mode}_glant": 0.3,
                   f"{mode}_grev": 2e-7, f"{mode}_crev": -1e-18})
    return params


def test_linear_fit_reproduces_both_modes():
    known = {**known_mode("tx"), **known_mode("rx")}
    s_tx = fit.scattering(fit.model_admittance(FREQUENCY, known, "tx"))
    s_rx = fit.scattering(fit.model_admittance(FREQUENCY, known, "rx"))
    fitted = fit.fit_linear(FREQUENCY, s_tx, s_rx)
    for mode, s, index in (("tx", s_tx, (1, 0)), ("rx", s_rx, (0, 1))):
        again = fit.scattering(fit.model_admittance(FREQUENCY, fitted, mode))
        error = 20 * np.log10(np.abs(again[:, index[0], index[1]] / s[:, index[0], index[1]]))
        assert np.max(np.abs(error)) < 0.01
        assert fitted[f"{mode}_gm"] == pytest.approx(-0.8, rel=1e-3)
        assert fitted[f"{mode}_gant"] == pytest.approx(5e-3, rel=1e-3)
    # TX forward is s21 and RX forward is s12: a swap must show
    assert abs(s_tx[:, 1, 0]).max() > 100 * abs(s_tx[:, 0, 1]).max()
    assert abs(s_rx[:, 0, 1]).max() > 100 * abs(s_rx[:, 1, 0]).max()


def test_admittance_of_a_matched_through():
    # 100 ohm in series between the ports: y11 = y22 = 1/100, y21 = -1/100
    s = np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]])
    y = fit.admittance(s)[0]
    assert y[0, 0] == pytest.approx(0.01)
    assert y[1, 0] == pytest.approx(-0.01)


# HELD TONES AND COMPRESSION
def tanh_staircase(levels, isat=0.02, gain=30.0, dwell=0.4e-9, step=1e-12):
    """A memoryless tanh stage: vout = gain isat tanh(vin / isat), held levels in dBm."""
    time = np.arange(0, dwell * len(levels), step)
    index = np.minimum((time / dwell).astype(int), len(levels) - 1)
    level = np.array(levels)[index]
    amplitude = np.sqrt(0.8 * 10 ** (level / 10)) / 2
    vin = amplitude * np.sin(2 * np.pi * fit.F0 * time)
    vout = gain * isat * np.tanh(vin / isat)
    return {"time": time, "vcom": vin, "vant": vout, "level": level}


def test_tanh_compression_point_recovered():
    isat, gain = 0.02, 30.0
    levels = [-60.0] + list(np.arange(-40.0, -20.0, 0.25))
    rows = fit.held_levels(tanh_staircase(levels, isat, gain), "vcom", "vant")
    assert len(rows) == len(levels)
    point = fit.compression_point(rows)
    a1 = fit.one_db_amplitude(0.0)
    expected = 10 * math.log10((gain * isat * fit.ONE_DB * a1) ** 2 / (2 * fit.Z0) / 1e-3)
    assert point["op1db_dbm"] == pytest.approx(expected, abs=0.05)
    assert point["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert abs(point["ampm_1db_deg"]) < 0.05


def test_tanh_compression_scales_with_isat():
    levels = [-60.0] + list(np.arange(-45.0, -15.0, 0.5))
    low = fit.compression_point(fit.held_levels(tanh_staircase(levels, 0.01), "vcom", "vant"))
    high = fit.compression_point(fit.held_levels(tanh_staircase(levels, 0.02), "vcom", "vant"))
    assert high["op1db_dbm"] - low["op1db_dbm"] == pytest.approx(6.02, abs=0.1)


def test_one_db_of_tanh():
    assert fit.one_db_amplitude(0.0) == pytest.approx(0.7127, abs=1e-3)


@pytest.mark.parametrize("ampm", [-3.0, 0.0, 2.0])
def test_compression_fit_round_trip(ampm):
    h2, load = 0.9 * np.exp(0.3j), 0.02 + 0.004j
    result = fit.fit_compression(4.0, ampm, h2, load)
    a1 = fit.one_db_amplitude(result["kpm"])
    first = fit.describing(a1, result["kpm"])
    assert abs(first) == pytest.approx(fit.ONE_DB, rel=1e-6)
    assert math.degrees(np.angle(first)) == pytest.approx(ampm, abs=1e-3)
    current = abs(h2) * result["isat"] * abs(first) * a1
    power = 10 * math.log10((current / abs(load)) ** 2 / (2 * fit.Z0) / 1e-3)
    assert power == pytest.approx(4.0, abs=1e-6)
    doubled = fit.fit_compression(4.0 + 20 * math.log10(2), ampm, h2, load)
    assert doubled["isat"] == pytest.approx(2 * result["isat"], rel=1e-6)


def test_no_compression_fails():
    levels = [-60.0, -50.0, -45.0, -40.0]
    rows = fit.held_levels(tanh_staircase(levels), "vcom", "vant")
    with pytest.raises(MeasurementError):
        fit.compression_point(rows)


def test_compressed_from_the_start_fails():
    levels = [-60.0, 0.0, 2.0, 4.0]
    rows = fit.held_levels(tanh_staircase(levels), "vcom", "vant")
    with pytest.raises(MeasurementError):
        fit.compression_point(rows)


def test_phase_beyond_the_model_fails():
    with pytest.raises(MeasurementError):
        fit.fit_compression(4.0, 20.0, 1.0, 0.02)


# FILES
def test_params_round_trip(tmp_path):
    params = {key: 1.5 for key in fit.CARD_ORDER}
    fit.write_params(tmp_path / "params.txt", params)
    assert fit.read_params(tmp_path / "params.txt") == params
    card = fit.model_card(params)
    assert card.startswith(".model rostrx_fit rostrx")
    assert card.count("=1.5") == len(fit.CARD_ORDER)


def test_missing_params_fail(tmp_path):
    with pytest.raises(MeasurementError):
        fit.read_params(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        fit.model_card({"tx_gm": 1.0})


def test_garbled_params_fail():
    with pytest.raises(MeasurementError):
        fit.read_params(CASES / "model_params_garbled.txt")


def test_garbled_tone_fails():
    with pytest.raises(MeasurementError):
        fit.read_tone(CASES / "model_tone_garbled.txt", "vcom", "vant")


def test_tone_without_level_fails():
    with pytest.raises(MeasurementError):
        fit.read_tone(CASES / "model_tone_no_level.txt", "vcom", "vant")


def test_garbled_sparameters_fail():
    with pytest.raises(MeasurementError):
        fit.differential(CASES / "model_sp_garbled.txt")
