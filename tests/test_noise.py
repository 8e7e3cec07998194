import math
import shutil
import subprocess
from pathlib import Path

import pytest

from meas import noise

CASES = Path(__file__).resolve().parent / "cases"
LOSS = 4.0   # power ratio of the pad in noise_pad.sp


def run_pad(folder, celsius):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (CASES / "noise_pad.sp").read_text().replace(".temp 16.85", f".temp {celsius}")
    (folder / "pad.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "pad.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "noise_rx.txt"


def test_pad_at_reference_temperature(tmp_path):
    path = run_pad(tmp_path, 16.85)
    assert noise.figure(path) == pytest.approx(10 * math.log10(LOSS), abs=0.01)


def test_pad_at_room_temperature(tmp_path):
    # a passive network at T adds (L - 1) * T / 290 to F
    path = run_pad(tmp_path, 27)
    expected = 10 * math.log10(1 + (LOSS - 1) * 300.15 / 290)
    assert noise.figure(path) == pytest.approx(expected, abs=0.01)


def write(path, inoise, kelvin=290.0, rsource=100.0, frequency=28e9):
    path.write_text("frequency inoise_spectrum kelvin rsource\n"
                    f"{frequency:e} {inoise:e} {kelvin:e} {rsource:e}\n")
    return path


def test_known_input_noise(tmp_path):
    # twice the source's noise power gives 3.01 dB
    source = math.sqrt(4 * noise.BOLTZMANN * 290 * 100)
    path = write(tmp_path / "noise_rx.txt", source * math.sqrt(2))
    assert noise.figure(path) == pytest.approx(3.0103, abs=0.001)


def test_less_noise_than_the_source_fails(tmp_path):
    source = math.sqrt(4 * noise.BOLTZMANN * 290 * 100)
    path = write(tmp_path / "noise_rx.txt", source * 0.5)
    with pytest.raises(noise.MeasurementError):
        noise.figure(path)


def test_wrong_frequency_fails(tmp_path):
    path = write(tmp_path / "noise_rx.txt", 2e-9, frequency=1e9)
    with pytest.raises(noise.MeasurementError):
        noise.figure(path)


def test_missing_file(tmp_path):
    with pytest.raises(noise.MeasurementError):
        noise.figure(tmp_path / "noise_rx.txt")
    assert noise.main([str(tmp_path)]) != 0


def test_garbled_file(tmp_path):
    (tmp_path / "noise_rx.txt").write_text("frequency inoise_spectrum kelvin rsource\n28e9 x 300\n")
    with pytest.raises(noise.MeasurementError):
        noise.figure(tmp_path / "noise_rx.txt")
    assert noise.main([str(tmp_path)]) != 0
