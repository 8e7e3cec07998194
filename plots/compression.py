import argparse
import sys

import matplotlib.pyplot as plt
import numpy as np

from meas.common import MeasurementError
from meas.compression import LOAD, REFERENCE, compression_point, demodulate, read_waveform
from plots.common import deck_params, footnote, print_figures, run_folder, save, spec_limit

SOURCE = 100.0          # differential source resistance of the deck, ohm
RAMP = ("fin", "hold", "rate", "pstart")
NOMINAL = "tt"


def transfer(columns, ramp):
    """Available input power, output power (dBm) and transducer gain (dB) of each cycle.

    The deck's source is an EMF whose available power is pstart dBm for hold
    seconds and then rises by rate dB a second, so each cycle's input is taken
    from the ramp at the cycle's centre.
    """
    frequency = ramp["fin"]
    starts, vin = demodulate(columns["time"], columns["vin"], frequency)
    _, vout = demodulate(columns["time"], columns["vout"], frequency)
    settled = starts >= ramp["hold"]
    if settled.sum() < REFERENCE + 2:
        raise MeasurementError("too few cycles after the hold")
    centres = starts[settled] + 0.5 / frequency
    available = ramp["pstart"] + ramp["rate"] * (centres - ramp["hold"])
    output = 10 * np.log10(np.abs(vout[settled]) ** 2 / (2 * LOAD) / 1e-3)

    # The port voltage of a source near 100 ohm is about half its EMF. A ratio
    # far from that means the ramp read from the deck is not the one that ran.
    emf = np.sqrt(8 * SOURCE * 1e-3 * 10 ** (available / 10))
    ratio = np.median(np.abs(vin[settled][:REFERENCE]) / emf[:REFERENCE])
    if not 0.25 < ratio < 0.75:
        raise MeasurementError(f"input port voltage is {ratio:.3g} of the EMF, "
                               "so the deck's ramp does not match the record")
    return available, output, output - available


def compression_figures(available, output, gain):
    """Small-signal gain, the 1 dB point (input and output) and the highest output."""
    small_signal = float(np.median(gain[:REFERENCE]))
    drop = gain - small_signal
    past = np.flatnonzero(drop[REFERENCE:] <= -1) + REFERENCE
    if len(past) == 0:
        raise MeasurementError("the gain never fell by 1 dB within the ramp")
    k = past[0]
    weight = (-1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return {"gain_db": small_signal,
            "ip1db_dbm": float(available[k - 1] + weight * (available[k] - available[k - 1])),
            "op1db_dbm": float(output[k - 1] + weight * (output[k] - output[k - 1])),
            "pout_max_dbm": float(np.max(output)),
            "pin_max_dbm": float(np.max(available))}


def plot(runs, png):
    folder = run_folder(runs, "compression", NOMINAL)
    columns = read_waveform(folder / "compression_tx.txt")
    ramp = deck_params(folder / "run.sp", RAMP)
    available, output, gain = transfer(columns, ramp)
    values = compression_figures(available, output, gain)
    # the bench's own figure, from the port voltage gain, without its Vce columns
    tone = {name: columns[name] for name in ("time", "vin", "vout")}
    values["bench_op1db_dbm"] = compression_point(tone, frequency=ramp["fin"],
                                                  hold=ramp["hold"])["op1db_dbm"]

    figure, power_axis = plt.subplots(figsize=(7, 4.5))
    gain_axis = power_axis.twinx()
    power_axis.grid(True, color="0.85", linewidth=0.5)
    power_axis.plot(available, output, color="C0", linewidth=1.4, label="output power")
    gain_axis.plot(available, gain, color="C3", linewidth=1.4, label="transducer gain")
    # Two definitions: the row's figure is the 1 dB drop of the port voltage
    # gain, and the curve's is the 1 dB drop of the transducer gain.
    power_axis.plot(values["ip1db_dbm"], values["op1db_dbm"], "o", color="C0", markersize=5)
    power_axis.annotate(f"OP1dB {values['op1db_dbm']:.2f} dBm by transducer gain",
                        (values["ip1db_dbm"], values["op1db_dbm"]),
                        textcoords="offset points", xytext=(-10, 10), ha="right", fontsize=8)
    power_axis.axhline(values["bench_op1db_dbm"], color="C2", linewidth=0.8, linestyle=":",
                       label=f"OP1dB {values['bench_op1db_dbm']:.2f} dBm by port voltage gain "
                             "(tx_op1db row)")
    power_axis.axhline(spec_limit("tx_op1db", "min"), color="k", linewidth=0.8, linestyle="--",
                       label=f"tx_op1db limit {spec_limit('tx_op1db', 'min'):g} dBm")
    power_axis.axhline(values["pout_max_dbm"], color="C0", linewidth=0.6, linestyle="--")
    power_axis.annotate(f"highest output {values['pout_max_dbm']:.1f} dBm "
                        f"at {values['pin_max_dbm']:.0f} dBm in",
                        (available[0], values["pout_max_dbm"]), textcoords="offset points",
                        xytext=(2, 4), fontsize=8)
    power_axis.set_xlabel("available input power at com (dBm)")
    power_axis.set_ylabel("output power at ant (dBm)", color="C0")
    gain_axis.set_ylabel("transducer gain (dB)", color="C3")
    gain_axis.set_ylim(values["gain_db"] - 12, values["gain_db"] + 3)
    power_axis.set_xlim(available[0], available[-1])
    power_axis.set_ylim(top=values["pout_max_dbm"] + 3)
    lines = power_axis.get_legend_handles_labels()
    more = gain_axis.get_legend_handles_labels()
    power_axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="lower right")
    power_axis.set_title(f"rostrx TX at {ramp['fin'] / 1e9:g} GHz, 100 ohm source and load, "
                         f"input ramp {ramp['rate'] / 1e9:g} dB/ns", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, [folder], "compression")
    save(figure, png, "compression")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plots.compression",
                                     description="TX output power and gain against input power.")
    parser.add_argument("runs", help="folder of kept runs (compression.tt)")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    return print_figures("compression", lambda: plot(args.runs, args.png))


if __name__ == "__main__":
    sys.exit(main())
