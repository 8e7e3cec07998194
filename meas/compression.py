import sys

import numpy as np

from meas.common import MeasurementError, read_columns, run

F0 = 28e9
LOAD = 100.0        # differential load at ant, ohm
HOLD = 2e-9         # the deck holds the input level this long while the tanks settle
REFERENCE = 20      # cycles after the hold that set the small-signal gain
SAMPLES = 64        # points a cycle for the demodulation


def read_waveform(path):
    """Columns time, vin, vout and any number of vce_* columns."""
    columns = read_columns(path, ("time", "vin", "vout"))
    if list(columns)[:3] != ["time", "vin", "vout"]:
        raise MeasurementError(f"{path}: header must start with time vin vout")
    return columns


def demodulate(time, signal, frequency):
    """Complex amplitude of the fundamental in each whole cycle."""
    period = 1 / frequency
    cycles = int(np.floor((time[-1] - time[0]) / period))
    if cycles < 1:
        return np.zeros(0), np.zeros(0, complex)
    grid = time[0] + np.arange(cycles * SAMPLES) * (period / SAMPLES)
    samples = np.interp(grid, time, signal).reshape(cycles, SAMPLES)
    phase = np.exp(-2j * np.pi * np.arange(SAMPLES) / SAMPLES)
    starts = grid[::SAMPLES]
    rotation = np.exp(-2j * np.pi * frequency * starts)
    return starts, 2 / SAMPLES * (samples @ phase) * rotation


def cycle_compression(columns, frequency=F0, hold=HOLD):
    """Start of each cycle, the cycles after the hold, the output tone and the compression.

    The gain is |vout|/|vin| of each cycle after the hold, against the median
    of the first REFERENCE of them.
    """
    time = columns["time"]
    starts, vin = demodulate(time, columns["vin"], frequency)
    _, vout = demodulate(time, columns["vout"], frequency)
    settled = np.flatnonzero(starts >= hold)
    if len(settled) < REFERENCE + 2:
        raise MeasurementError("too few cycles after the hold")
    if np.any(np.abs(vin[settled]) == 0):
        raise MeasurementError("no input tone")
    gain = np.abs(vout[settled]) / np.abs(vin[settled])
    small_signal = np.median(gain[:REFERENCE])
    return starts, settled, vout, small_signal, 20 * np.log10(gain / small_signal)


def compression_point(columns, frequency=F0, load=LOAD, hold=HOLD):
    time = columns["time"]
    starts, settled, vout, small_signal, compression_db = cycle_compression(columns, frequency, hold)
    power_dbm = 10 * np.log10(np.abs(vout[settled]) ** 2 / (2 * load) / 1e-3)

    k = first_cycle_past(compression_db, -1)
    weight = (-1 - compression_db[k - 1]) / (compression_db[k] - compression_db[k - 1])
    op1db = power_dbm[k - 1] + weight * (power_dbm[k] - power_dbm[k - 1])

    result = {"op1db_dbm": float(op1db),
              "gain_db": float(20 * np.log10(small_signal))}

    # collector-emitter extremes up to the end of the 1 dB cycle
    vce_names = [name for name in columns if name.startswith("vce")]
    if vce_names:
        up_to = time <= starts[settled[k]] + 1 / frequency
        result["vce_min_v"] = float(min(np.min(columns[name][up_to]) for name in vce_names))
        result["vce_peak_v"] = float(max(np.max(columns[name][up_to]) for name in vce_names))

        # the highest collector-emitter voltage up to the end of the 3 dB cycle
        three_db = first_cycle_past(compression_db, -3)
        up_to = time <= starts[settled[three_db]] + 1 / frequency
        result["vce_peak_3db_v"] = float(max(np.max(columns[name][up_to]) for name in vce_names))
    return result


def first_cycle_past(compression_db, level):
    past = np.flatnonzero(compression_db[REFERENCE:] <= level) + REFERENCE
    if len(past) == 0:
        raise MeasurementError(f"the gain never fell by {-level:g} dB within the ramp")
    return past[0]


def figures(folder):
    columns = read_waveform(folder / "compression_tx.txt")
    if not any(name.startswith("vce") for name in columns):
        raise MeasurementError("no collector-emitter column (vce_*) in the record")
    result = compression_point(columns)
    return {"tx_op1db_dbm": result["op1db_dbm"],
            "tx_voltage_gain_db": result["gain_db"],
            "vce_min_v": result["vce_min_v"],
            "vce_peak_v": result["vce_peak_v"],
            "vce_peak_3db_v": result["vce_peak_3db_v"]}


def main(argv=None):
    return run("compression", "TX 1 dB compression of the compression bench.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
