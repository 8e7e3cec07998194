import argparse
import sys

import matplotlib.pyplot as plt
import numpy as np

from meas.common import MeasurementError
from meas.modes import read_edges
from meas.settle import BAND_DB, FINAL_DELAY, SettleError, cycle_gain, read_wrdata, settle
from plots.common import footnote, print_figures, run_folder, save, spec_limit

BEFORE = 0.3e-9   # shown before each edge; both tones start 0.5 ns ahead of it
NOMINAL = "tt"
EDGES = (("tx.txt", "wake_edge_s", "sleep to TX", "wake_to_tx"),
         ("rx.txt", "change_edge_s", "TX to RX", "tx_to_rx"))


def trace(path, edge, before=BEFORE, final_delay=FINAL_DELAY):
    """Gain of each RF cycle from shortly before an edge to the final gain, and its settling."""
    time, vin, vout = read_wrdata(path)
    result = settle(time, vin, vout, edge, final_delay=final_delay)
    centres, gain_db = cycle_gain(time, vin, vout, start=edge - before,
                                  stop=edge + final_delay + 1 / 28e9)
    return centres - edge, gain_db, result


def plot(runs, png):
    folder = run_folder(runs, "modes", NOMINAL)
    edges = read_edges(folder / "edges.txt")
    figure, axes = plt.subplots(2, 2, figsize=(10, 6.5), sharex="col")
    values = {}
    for column, (record, edge_name, title, name) in enumerate(EDGES):
        if edge_name not in edges:
            raise SettleError(f"no {edge_name} in the edge file")
        after, gain_db, result = trace(folder / record, edges[edge_name])
        limit = spec_limit(name, "max")
        final = result.final_gain_db
        values[f"{name}_ns"] = result.settle_time * 1e9
        values[f"{name}_final_gain_db"] = final
        values[f"{name}_gain_before_edge_db"] = float(np.max(gain_db[after < 0]))

        # whole swing above, the last dB below
        for row, (low, high) in enumerate(((np.min(gain_db) - 5, final + 8),
                                           (final - 4 * BAND_DB, final + 2 * BAND_DB))):
            axis = axes[row, column]
            axis.axhspan(final - BAND_DB, final + BAND_DB, color="0.9", zorder=0)
            axis.plot(after * 1e9, gain_db, color="C0", linewidth=1.0)
            axis.axhline(final, color="k", linewidth=0.6, linestyle="--")
            axis.axvline(0, color="0.4", linewidth=0.6)
            axis.axvline(result.settle_time * 1e9, color="C3", linewidth=0.8)
            axis.axvline(limit, color="k", linewidth=0.8, linestyle="--")
            axis.set_ylim(low, high)
            axis.grid(True, color="0.85", linewidth=0.5)
        axes[1, column].annotate(f"within {BAND_DB:g} dB of {final:.1f} dB "
                                 f"from {result.settle_time * 1e9:.2f} ns",
                                 (result.settle_time * 1e9, final - 3 * BAND_DB),
                                 textcoords="offset points", xytext=(6, 0), fontsize=8, color="C3")
        axes[0, column].annotate(f"{name} limit {limit:g} ns", (limit, final + 4),
                                 textcoords="offset points", xytext=(-4, 0), ha="right", fontsize=8)
        axes[0, column].set_title(f"{title}, sampling clock edge at 0 ns", fontsize=10)
        axes[1, column].set_xlabel("time after the edge (ns)")
        axes[1, column].set_xlim(after[0] * 1e9, after[-1] * 1e9)
    for row in range(2):
        axes[row, 0].set_ylabel("28 GHz tone gain (dB)")
    figure.suptitle("rostrx gain after a mode change, whole circuit with the sequencer "
                    "as kit cells, one RF cycle a point", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, [folder], "modes")
    save(figure, png, "modes")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plots.modes",
                                     description="Gain against time after the wake and the TX to RX change.")
    parser.add_argument("runs", help="folder of kept runs (modes.tt)")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return print_figures("modes", lambda: plot(args.runs, args.png), errors=(MeasurementError, SettleError))


if __name__ == "__main__":
    sys.exit(main())
