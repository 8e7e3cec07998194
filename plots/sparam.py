import argparse
import sys

import matplotlib.pyplot as plt
import numpy as np

from meas.common import MeasurementError
from meas.sparam import db, mixed_mode, read_matrix, span_mask, stability
from plots.common import BAND, CORNERS, footnote, interp_at, print_figures, run_folder, save, shade_band

MODES = ("tx", "rx")
NOMINAL = "tt"


def mu_factors(two_port):
    """Geometric stability factors of a two-port, (mu, mu_prime).

    mu is the distance from the centre of the Smith chart to the nearest
    unstable termination of port 2, mu_prime the same for port 1. Either one
    above 1 is the condition for unconditional stability (M. L. Edwards and
    J. H. Sinsky, "A new criterion for linear 2-port stability using a single
    geometrically derived parameter", IEEE Trans. MTT, vol. 40, no. 12, 1992).
    """
    s11, s12 = two_port[:, 0, 0], two_port[:, 0, 1]
    s21, s22 = two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
        mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    return mu, mu_prime


def mode_curves(path, mode):
    """Differential gain, isolation, return losses and stability factors of one mode."""
    frequency, s = read_matrix(path)
    span = span_mask(frequency)
    frequency, s = frequency[span], s[span]
    dd, cc = mixed_mode(frequency, s)

    # com is port 1 and ant port 2, so TX gain is Sdd21 and RX gain Sdd12
    forward, reverse = (dd[:, 1, 0], dd[:, 0, 1]) if mode == "tx" else (dd[:, 0, 1], dd[:, 1, 0])
    k, _ = stability(dd)
    k_common, _ = stability(cc)
    mu, mu_prime = mu_factors(dd)
    curves = {"frequency": frequency, "gain": db(forward), "isolation": db(reverse),
              "s11": db(dd[:, 0, 0]), "s22": db(dd[:, 1, 1]), "k": k,
              "k_common": k_common, "mu": mu, "mu_prime": mu_prime}
    for name, values in curves.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: {name} is not finite over the sweep")
    return curves


def figures(curves, mode, corner):
    prefix = f"{mode}_{corner}"
    frequency = curves["frequency"]
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    values = {f"{prefix}_gain_28g_db": interp_at(frequency, curves["gain"], 28e9)}
    for name in ("k", "k_common", "mu", "mu_prime"):
        lowest = int(np.argmin(curves[name]))
        values[f"{prefix}_{name}_min"] = float(curves[name][lowest])
        values[f"{prefix}_{name}_min_ghz"] = float(frequency[lowest] / 1e9)
        values[f"{prefix}_{name}_band_min"] = float(np.min(curves[name][band]))
    return values


def plot(runs, png, corners):
    if NOMINAL not in corners:
        raise MeasurementError(f"the nominal corner {NOMINAL} is not among {corners}")
    folders = {corner: run_folder(runs, "sparam", corner) for corner in corners}
    curves = {(mode, corner): mode_curves(folders[corner] / f"sparam_{mode}.txt", mode)
              for mode in MODES for corner in corners}

    figure, axes = plt.subplots(3, 2, figsize=(10, 9.5), sharex=True)
    colours = {"gain": "C0", "isolation": "C3", "s11": "C1", "s22": "C2",
               "k": "C0", "k_common": "C4", "mu": "C1", "mu_prime": "C2"}
    labels = {"gain": "gain", "isolation": "isolation", "s11": "S11 (com)",
              "s22": "S22 (ant)", "k": "K", "k_common": "K, common mode",
              "mu": "mu (ant side)", "mu_prime": "mu' (com side)"}
    rows = (("gain", "isolation", "s11", "s22"), ("k", "k_common"), ("mu", "mu_prime"))
    for column, mode in enumerate(MODES):
        for row, names in enumerate(rows):
            axis = axes[row, column]
            shade_band(axis)
            axis.grid(True, color="0.85", linewidth=0.5)
            for corner in corners:
                nominal = corner == NOMINAL
                data = curves[(mode, corner)]
                for name in names:
                    label = None
                    if nominal:
                        label = labels[name]
                        if row == 1:
                            label += f", min {np.min(data[name]):.4g}"
                        if row == 2:
                            label += f", min {np.min(data[name]):.5f}"
                    axis.plot(data["frequency"] / 1e9, data[name], color=colours[name],
                              linewidth=1.4 if nominal else 0.5, alpha=1 if nominal else 0.6,
                              label=label)
            axis.legend(fontsize=7, loc="lower right" if row == 0 else "upper right",
                        ncol=2 if row == 0 else 1)
            if row > 0:
                axis.set_yscale("log")
                axis.axhline(1, color="k", linewidth=0.8)

        axes[0, column].set_title(f"{mode.upper()} mode, differential (100 ohm)", fontsize=10)
        axes[0, column].set_ylabel("dB")
        axes[0, column].set_ylim(-120, 40)
        axes[1, column].set_ylabel("Rollett K")
        axes[2, column].set_ylabel("geometric factor")
        axes[2, column].set_ylim(0.5, 500)
        axes[2, column].set_xlabel("frequency (GHz)")
        axes[2, column].set_xlim(0, 80)

    others = [corner for corner in corners if corner != NOMINAL]
    thin = f", thin lines {', '.join(others)}" if others else ""
    figure.suptitle(f"rostrx S-parameters, tt thick{thin}, 26.5 to 29.5 GHz shaded",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    footnote(figure, folders.values(), "sparam")
    save(figure, png, "sparam")

    values = {}
    for corner in corners:
        for mode in MODES:
            values.update(figures(curves[(mode, corner)], mode, corner))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plots.sparam",
                                     description="S-parameter and stability plot of both modes.")
    parser.add_argument("runs", help="folder of kept runs (sparam.CORNER)")
    parser.add_argument("png")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    return print_figures("sparam", lambda: plot(args.runs, args.png, args.corners.split(",")))


if __name__ == "__main__":
    sys.exit(main())
