import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import plot_runs  # noqa: E402
import sparam_cases as cases  # noqa: E402
from meas.common import MeasurementError  # noqa: E402
from meas.sparam import stability  # noqa: E402
from plots import common  # noqa: E402
from plots import sparam  # noqa: E402


def one(s11, s21, s12, s22):
    return cases.two_port(np.array([28e9]), s11, s21, s12, s22)


# MU FACTORS
def test_matched_pad():
    # a matched 10 dB pad: mu = mu' = 1 / |S21|^2
    mu, mu_prime = sparam.mu_factors(one(0, 10 ** (-0.5), 10 ** (-0.5), 0))
    assert mu[0] == pytest.approx(10.0, rel=1e-9)
    assert mu_prime[0] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("s11, s22, mu, mu_prime", [
    (0.5, 0.0, 50.0, 1 / 0.51),
    (0.0, 0.5, 1 / 0.51, 50.0),
])
def test_unequal_ports_in_both_orders(s11, s22, mu, mu_prime):
    # S12 = S21 = 0.1, so delta = S11 S22 - 0.01 and |S12 S21| = 0.01
    values = sparam.mu_factors(one(s11, 0.1, 0.1, s22))
    assert values[0][0] == pytest.approx(mu, rel=1e-9)
    assert values[1][0] == pytest.approx(mu_prime, rel=1e-9)


def test_active_port_is_unstable():
    mu, mu_prime = sparam.mu_factors(one(1.2, 0.1, 0.1, 0.0))
    assert mu[0] == pytest.approx(-0.44 / 0.022, rel=1e-9)
    assert mu_prime[0] < 1


def test_agrees_with_k_and_delta():
    # mu > 1, mu' > 1 and (K > 1 with |delta| < 1) are the same condition
    generator = np.random.default_rng(7)
    size = 4000
    s = (generator.uniform(0, 1.1, (size, 2, 2))
         * np.exp(2j * np.pi * generator.uniform(size=(size, 2, 2))))
    s[:, 1, 0] *= 3
    mu, mu_prime = sparam.mu_factors(s)
    k, delta = stability(s)
    passive_ports = (np.abs(s[:, 0, 0]) < 1) & (np.abs(s[:, 1, 1]) < 1)
    stable = (k > 1) & (delta < 1) & passive_ports
    assert 100 < stable.sum() < size - 100
    assert np.array_equal(mu > 1, stable)
    assert np.array_equal(mu_prime > 1, stable)


# CURVES FROM A RECORD
def amplifier(frequency, s11=0.2, s22=0.3, forward=10.0, reverse=1e-3):
    dd = cases.two_port(frequency, s11, forward, reverse, s22)
    cc = cases.two_port(frequency, 0.5, 0.01, 0.01, 0.5)
    return cases.from_mixed(dd, cc)


@pytest.mark.parametrize("mode", ["tx", "rx"])
def test_mode_curves(tmp_path, mode):
    frequency = cases.grid()
    s = amplifier(frequency)
    if mode == "rx":
        # RX runs ant to com: swap the ports of both two-ports
        order = [2, 3, 0, 1]
        s = s[:, order][:, :, order]
    cases.write(tmp_path / "record.txt", frequency, s)
    curves = sparam.mode_curves(tmp_path / "record.txt", mode)
    assert curves["gain"] == pytest.approx(20.0, abs=1e-6)
    assert curves["isolation"] == pytest.approx(-60.0, abs=1e-6)
    com, ant = (0.2, 0.3) if mode == "tx" else (0.3, 0.2)
    assert curves["s11"] == pytest.approx(20 * np.log10(com), abs=1e-6)
    assert curves["s22"] == pytest.approx(20 * np.log10(ant), abs=1e-6)
    # unilateral enough that mu is nearly (1 - |S11|^2) / |S22|
    mu = (1 - com ** 2) / (abs(ant - (com * ant - 0.01) * com) + 0.01)
    assert curves["mu"] == pytest.approx(mu, rel=1e-6)
    assert curves["k_common"] == pytest.approx((1 - 0.5 + (0.25 - 1e-4) ** 2) / 2e-4, rel=1e-6)


def kept_sparam(runs, corner, forward=10.0):
    folder = plot_runs.make_run(runs, "sparam", corner)
    frequency = cases.grid(0.1e9)
    cases.write(folder / "sparam_tx.txt", frequency, amplifier(frequency, forward=forward))
    order = [2, 3, 0, 1]
    s = amplifier(frequency, forward=forward / 2)
    cases.write(folder / "sparam_rx.txt", frequency, s[:, order][:, :, order])
    return folder


def test_plot(tmp_path):
    for corner, forward in (("tt", 10.0), ("slow_hot", 5.0)):
        kept_sparam(tmp_path / "runs", corner, forward)
    png = tmp_path / "sparam.png"
    values = sparam.plot(tmp_path / "runs", png, ["tt", "slow_hot"])
    assert 0 < png.stat().st_size < 100e3
    assert values["tx_tt_gain_28g_db"] == pytest.approx(20.0, abs=1e-6)
    assert values["rx_tt_gain_28g_db"] == pytest.approx(20 * np.log10(5), abs=1e-6)
    assert values["tx_slow_hot_gain_28g_db"] == pytest.approx(20 * np.log10(5), abs=1e-6)


def test_missing_corner_fails(tmp_path):
    kept_sparam(tmp_path / "runs", "tt")
    with pytest.raises(MeasurementError, match="no such run folder"):
        sparam.plot(tmp_path / "runs", tmp_path / "sparam.png", ["tt", "fast_cold"])
    assert sparam.main([str(tmp_path / "runs"), str(tmp_path / "sparam.png")]) == 1


def test_garbled_record_fails(tmp_path):
    folder = kept_sparam(tmp_path / "runs", "tt")
    shutil.copy(CASES / "sparam_garbled.txt", folder / "sparam_rx.txt")
    with pytest.raises(MeasurementError):
        sparam.plot(tmp_path / "runs", tmp_path / "sparam.png", ["tt"])


# PROVENANCE
def test_provenance(tmp_path):
    extracted = plot_runs.make_run(tmp_path, "sparam", "tt")
    schematic = plot_runs.make_run(tmp_path, "sparam", "slow_hot", extracted=False)
    assert common.provenance(extracted).endswith("(rostrx_core extracted by Magic)")
    assert common.provenance(schematic).endswith("(rostrx_core from its schematic)")
    assert common.provenance(extracted).startswith("signoff sim signoff/rostrx.toml sparam --corner tt")


def test_provenance_without_core_fails(tmp_path):
    folder = plot_runs.make_run(tmp_path, "sparam", "tt")
    (folder / "cells.spice").write_text("* The cells of bench sparam\n")
    with pytest.raises(MeasurementError, match="rostrx_core"):
        common.provenance(folder)
    (folder / "command").unlink()
    with pytest.raises(MeasurementError, match="command"):
        common.provenance(folder)


@pytest.mark.parametrize("dip_ghz", [5.0, 60.0])
def test_figures_find_the_lowest_point(dip_ghz):
    frequency = cases.grid()
    dip = 1.5 - 0.4 * np.exp(-((frequency - dip_ghz * 1e9) / 1e9) ** 2)
    curves = {"frequency": frequency, "gain": np.full(len(frequency), 20.0)}
    for name in ("k", "k_common", "mu", "mu_prime"):
        curves[name] = dip
    curves["s11"] = -20 + 12 * np.exp(-((frequency - 27e9) / 0.2e9) ** 2)
    curves["s22"] = -15 + 12 * np.exp(-((frequency - 35e9) / 0.2e9) ** 2)
    values = sparam.figures(curves, "tx", "tt")
    assert values["tx_tt_mu_min"] == pytest.approx(1.1, abs=1e-9)
    assert values["tx_tt_mu_min_ghz"] == pytest.approx(dip_ghz)
    assert values["tx_tt_mu_band_min"] == pytest.approx(1.5, abs=1e-6)


def test_return_loss_in_band_only():
    # S11 peaks inside the band, S22 outside it: only the in-band peak counts
    frequency = cases.grid()
    curves = {"frequency": frequency, "gain": np.full(len(frequency), 20.0)}
    for name in ("k", "k_common", "mu", "mu_prime"):
        curves[name] = np.full(len(frequency), 2.0)
    bump = 12 * np.exp(-((frequency - 28e9) / 0.2e9) ** 2)
    outside = 12 * np.exp(-((frequency - 35e9) / 0.2e9) ** 2)
    for inside, other in (("s11", "s22"), ("s22", "s11")):
        curves[inside] = -20 + bump
        curves[other] = -15 + outside
        values = sparam.figures(curves, "rx", "tt")
        assert values[f"rx_tt_{inside}_band_max_db"] == pytest.approx(-8, abs=0.05)
        assert values[f"rx_tt_{other}_band_max_db"] == pytest.approx(-15, abs=0.05)


def test_limits_of_the_plot():
    assert common.spec_limit("tx_gain", "min") == 14
    assert common.spec_limit("rx_isolation", "max") == -30
    assert common.spec_limit("rx_s22", "max") == -10


def test_limits_missing_row_or_bound_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no row"):
        common.spec_limit("tx_noise", "max")
    with pytest.raises(MeasurementError, match="has no max"):
        common.spec_limit("tx_gain", "max")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(MeasurementError):
        common.spec_limit("tx_gain", "min", path=garbled)
    with pytest.raises(MeasurementError):
        common.spec_limit("tx_gain", "min", path=tmp_path / "none.toml")
