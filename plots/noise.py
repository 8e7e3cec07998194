import argparse
import os
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from meas.common import MeasurementError, read_columns
from meas.noise import noise_figure_db
from plots.common import CORNERS, footnote, interp_at, print_figures, run_folder, save, shade_band, spec_limit

RECORD = "noise_band_rx.txt"
POINTS = (26.5e9, 28e9, 29.5e9)
NOMINAL = "tt"


def read_band(path):
    """Noise figure in dB at each frequency of a noise_band record."""
    columns = read_columns(path, ("frequency", "inoise_spectrum", "source_kelvin", "source_ohm"))
    if len(columns["frequency"]) < 2:
        raise MeasurementError(f"{path}: one frequency is not a sweep")
    nf = np.array([noise_figure_db(*values) for values in
                   zip(columns["inoise_spectrum"], columns["source_kelvin"], columns["source_ohm"])])
    return columns["frequency"], nf


def figures(frequency, nf):
    """NF at the band edges and centre, and the worst inside the band."""
    values = {}
    for point in POINTS:
        near = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
        if len(near) == 0:
            raise MeasurementError(f"no point at {point / 1e9:g} GHz")
        name = f"rx_nf_{point / 1e9:g}".replace(".", "p") + "ghz_db"
        values[name] = float(nf[near[0]])
    band = (frequency >= POINTS[0] * (1 - 1e-6)) & (frequency <= POINTS[-1] * (1 + 1e-6))
    values["rx_nf_band_max_db"] = float(np.max(nf[band]))
    return values


def plot(runs, png, corners):
    if NOMINAL not in corners:
        raise MeasurementError(f"the nominal corner {NOMINAL} is not among {corners}")
    folders = {corner: run_folder(runs, "noise_band", corner) for corner in corners}
    curves = {corner: read_band(folders[corner] / RECORD) for corner in corners}

    figure, axis = plt.subplots(figsize=(7, 4.5))
    shade_band(axis)
    axis.grid(True, color="0.85", linewidth=0.5)
    values = {}
    for number, corner in enumerate(corners):
        frequency, nf = curves[corner]
        nominal = corner == NOMINAL
        axis.plot(frequency / 1e9, nf, color="C0" if nominal else f"C{number + 1}",
                  linewidth=1.6 if nominal else 0.7, label=corner)
        values.update({f"{corner}_{name}": value for name, value in figures(frequency, nf).items()})
    frequency, nf = curves[NOMINAL]
    for point in POINTS:
        at = interp_at(frequency, nf, point)
        axis.plot(point / 1e9, at, "o", color="C0", markersize=4)
        axis.annotate(f"{at:.2f} dB", (point / 1e9, at), textcoords="offset points",
                      xytext=(0, 8), ha="center", fontsize=8)
    limit = spec_limit("rx_nf", "max")
    axis.plot([28], [limit], marker=7, color="k", markersize=9, linestyle="none",
              label=f"rx_nf limit {limit:g} dB at 28 GHz")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axis.set_title("rostrx RX noise figure, ant (100 ohm source) to com, "
                   "26.5 to 29.5 GHz shaded", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, folders.values(), "noise")
    save(figure, png, "noise")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m plots.noise",
        description="RX noise figure across the band from noise_band runs. With no "
                    "--png it prints the figures of one run, as the bench's post script.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="a run's folder, or with --png the folder of kept runs")
    parser.add_argument("--png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")
    if args.png:
        return print_figures("noise", lambda: plot(args.folder, args.png, args.corners.split(",")))
    return print_figures("noise", lambda: figures(*read_band(Path(args.folder) / RECORD)))


if __name__ == "__main__":
    sys.exit(main())
