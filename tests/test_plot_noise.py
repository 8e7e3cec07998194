import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(CASES))

import plot_runs  # noqa: E402
from meas.common import MeasurementError  # noqa: E402
from plots import noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def test_bench_on_a_pad(tmp_path):
    # the noise_band deck itself, with a 6.02 dB pad in place of the macro
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (ROOT / "benches" / "noise_band.sp").read_text()
    assert ".include static_top.inc" in deck
    deck = deck.replace(".include static_top.inc", (CASES / "noise_band_pad.inc").read_text())
    (tmp_path / "pad.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "pad.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, nf = noise.read_band(tmp_path / noise.RECORD)
    assert len(frequency) == 33
    assert frequency[0] == pytest.approx(20e9) and frequency[-1] == pytest.approx(36e9)
    assert nf == pytest.approx(10 * math.log10(4.0), abs=0.01)


def write(path, frequency, nf_db, kelvin=290.0, rsource=100.0):
    """A record whose noise figure is nf_db at each frequency, the source at kelvin."""
    source = 4 * BOLTZMANN * kelvin * rsource
    added = (10 ** (np.asarray(nf_db) / 10) - 1) * 4 * BOLTZMANN * 290 * rsource
    inoise = np.sqrt(source + added)
    with open(path, "w") as handle:
        handle.write("frequency inoise_spectrum source_kelvin source_ohm\n")
        for row in zip(frequency, inoise):
            handle.write(f"{row[0]:.10e} {row[1]:.10e} {kelvin:.6e} {rsource:.6e}\n")
    return path


GRID = np.arange(20e9, 36.01e9, 0.5e9)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_known_figures_and_band_worst(tmp_path, slope):
    # NF rises or falls linearly, so the band's worst is at one edge or the other
    nf = 3.0 + slope * (GRID - 28e9) / 1e9
    values = noise.figures(*noise.read_band(write(tmp_path / "band.txt", GRID, nf)))
    assert values["rx_nf_26p5ghz_db"] == pytest.approx(3.0 - 1.5 * slope, abs=1e-6)
    assert values["rx_nf_28ghz_db"] == pytest.approx(3.0, abs=1e-6)
    assert values["rx_nf_29p5ghz_db"] == pytest.approx(3.0 + 1.5 * slope, abs=1e-6)
    assert values["rx_nf_band_max_db"] == pytest.approx(3.0 + 1.5 * abs(slope), abs=1e-6)


def test_warm_source(tmp_path):
    # a noiseless circuit with its source at 350 K has 0 dB noise figure
    path = write(tmp_path / "band.txt", GRID, np.zeros(len(GRID)), kelvin=350.0)
    assert noise.read_band(path)[1] == pytest.approx(0.0, abs=1e-6)


def test_missing_band_point_fails(tmp_path):
    path = write(tmp_path / "band.txt", np.arange(20e9, 36.01e9, 1e9), np.full(17, 3.0))
    with pytest.raises(MeasurementError, match="26.5 GHz"):
        noise.figures(*noise.read_band(path))


def test_bench_columns_needed(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("frequency inoise_spectrum kelvin rsource\n"
                    "2.8e10 1.8e-9 300 100\n2.9e10 1.8e-9 300 100\n")
    with pytest.raises(MeasurementError, match="header"):
        noise.read_band(path)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "band.txt", GRID, np.full(len(GRID), 3.0))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        noise.read_band(path)


def test_single_point_fails(tmp_path):
    path = write(tmp_path / "band.txt", [28e9], [3.0])
    with pytest.raises(MeasurementError, match="sweep"):
        noise.read_band(path)


def test_noise_below_source_fails(tmp_path):
    path = write(tmp_path / "band.txt", GRID, np.full(len(GRID), -1.0))
    with pytest.raises(MeasurementError, match="below"):
        noise.read_band(path)


def test_post_and_plot(tmp_path, capsys):
    runs = tmp_path / "runs"
    for corner, level in (("tt", 3.0), ("slow_hot", 4.0)):
        folder = plot_runs.make_run(runs, "noise_band", corner)
        write(folder / noise.RECORD, GRID, np.full(len(GRID), level))
    assert noise.main([str(runs / "noise_band.slow_hot")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rx_nf_28ghz_db"]) == pytest.approx(4.0, abs=1e-5)

    png = tmp_path / "noise.png"
    assert noise.main([str(runs), "--png", str(png), "--corners", "tt,slow_hot"]) == 0
    assert 0 < png.stat().st_size < 100e3
    assert noise.main([str(runs), "--png", str(png)]) == 1
