import argparse
import sys

import matplotlib.pyplot as plt
import numpy as np

from meas.common import MeasurementError
from meas.sparam import db, mixed_mode, read_matrix, span_mask, stability
from plots.common import (BAND, CORNERS, footnote, interp_at, print_figures, run_folder, save,
                          shade_band, spec_limit)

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
    for name in ("s11", "s22"):
        values[f"{prefix}_{name}_band_max_db"] = float(np.max(curves[name][band]))
    for name in ("k", "k_common", "mu", "mu_prime"):
        lowest = int(np.argmin(curves[name]))
        values[f"{prefix}_{name}_min"] = float(curves[name][lowest])
        values[f"{prefix}_{name}_min_ghz"] = float(frequency[lowest] / 1e9)
        values[f"{prefix}_{name}_band_min"] = float(np.min(curves[name][band]))
    return values


def limit_lines(axis, mode):
    """The specification's limits of one mode: gain at 28 GHz, isolation and return loss in band."""
    band = (BAND[0] / 1e9, BAND[1] / 1e9)
    gain = spec_limit(f"{mode}_gain", "min")
    axis.plot([28], [gain], marker=6, color="C0", markersize=9, linestyle="none",
              label=f"gain limit {gain:g} dB at 28 GHz")
    isolation = spec_limit(f"{mode}_isolation", "max")
    axis.hlines(isolation, *band, color="C3", linestyle="--", linewidth=1.2,
                label=f"isolation limit {isolation:g} dB")
    match = spec_limit(f"{mode}_s11", "max")
    axis.hlines(match, *band, color="k", linestyle=":", linewidth=1.2,
                label=f"return loss {match:g} dB (stretch)")


def plot(runs, png, corners):
    if NOMINAL not in corners:
        raise MeasurementError(f"the nominal corner {NOMINAL} is not among {corners}")
    folders = {corner: run_folder(runs, "sparam", corner) for corner in corners}
    curves = {(mode, corner): mode_curves(folders[corner] / f"sparam_{mode}.txt", mode)
              for mode in MODES for corner in corners}

    figure, axes = plt.subplots(4, 2, figsize=(10, 12.5),
                                gridspec_kw={"height_ratios": (1.2, 0.9, 1, 1)})
    colours = {"gain": "C0", "isolation": "C3", "s11": "C1", "s22": "C2",
               "k": "C0", "k_common": "C4", "mu": "C1", "mu_prime": "C2"}
    labels = {"gain": "gain", "isolation": "isolation", "s11": "S11 (com)",
              "s22": "S22 (ant)", "k": "K", "k_common": "K, common mode",
              "mu": "mu (ant side)", "mu_prime": "mu' (com side)"}
    styles = dict(zip(corners, ("-", "--", "-.", ":", (0, (5, 1)), (0, (1, 3)))))
    rows = {0: ("gain", "isolation", "s11", "s22"), 2: ("k", "k_common"), 3: ("mu", "mu_prime")}
    for column, mode in enumerate(MODES):
        for row, names in rows.items():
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
                        if row == 2:
                            label += f", min {np.min(data[name]):.4g}"
                        if row == 3:
                            label += f", min {np.min(data[name]):.5f}"
                    axis.plot(data["frequency"] / 1e9, data[name], color=colours[name],
                              linewidth=1.4 if nominal else 0.5, alpha=1 if nominal else 0.6,
                              label=label)
            if row == 0:
                limit_lines(axis, mode)
            else:
                axis.set_yscale("log")
                axis.axhline(1, color="k", linewidth=0.8, label="limit 1" if row == 2 else None)
            axis.legend(fontsize=7, loc="lower right" if row == 0 else "upper right",
                        ncol=2 if row == 0 else 1)
            axis.set_xlim(0, 80)

        # in-band return loss of both ports at every corner
        axis = axes[1, column]
        axis.grid(True, color="0.85", linewidth=0.5)
        for corner in corners:
            data = curves[(mode, corner)]
            for name in ("s11", "s22"):
                axis.plot(data["frequency"] / 1e9, data[name], color=colours[name],
                          linestyle=styles[corner], linewidth=1.2,
                          label=f"{labels[name]}, {corner}")
        match = spec_limit(f"{mode}_s11", "max")
        axis.axhline(match, color="k", linestyle=":", linewidth=1.2, label=f"{match:g} dB (stretch)")
        axis.set_xlim(BAND[0] / 1e9 - 0.5, BAND[1] / 1e9 + 0.5)
        axis.axvline(BAND[0] / 1e9, color="0.6", linewidth=0.6)
        axis.axvline(BAND[1] / 1e9, color="0.6", linewidth=0.6)
        axis.set_ylim(-30, 0)
        axis.set_ylabel("return loss (dB)")
        axis.legend(fontsize=6, loc="lower left", ncol=2)

        axes[0, column].set_title(f"{mode.upper()} mode, differential (100 ohm)", fontsize=10)
        axes[0, column].set_ylabel("dB")
        axes[0, column].set_ylim(-120, 40)
        axes[1, column].set_title("26.5 to 29.5 GHz, every corner", fontsize=9)
        axes[2, column].set_ylabel("Rollett K")
        axes[3, column].set_ylabel("geometric factor")
        axes[3, column].set_ylim(0.5, 500)
        axes[3, column].set_xlabel("frequency (GHz)")

    others = [corner for corner in corners if corner != NOMINAL]
    thin = f", thin lines {', '.join(others)}" if others else ""
    figure.suptitle(f"rostrx S-parameters, tt thick{thin}, 26.5 to 29.5 GHz shaded",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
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
