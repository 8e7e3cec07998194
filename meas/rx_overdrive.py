import sys

import numpy as np

from meas.common import MeasurementError, read_columns, run
from meas.compression import demodulate

F0 = 28e9
SOURCE = 100.0      # differential source resistance, ohm
SETTLE = 0.5e-9     # the tanks settle within this, so earlier cycles are skipped
HELD = 0.1          # dB, the source counts as held at its starting level within this
REFERENCE = 10      # least number of held cycles for the gain before the overdrive
WITHIN = 1.0        # dB, recovered gain
AFTER = 2e-9        # the gain must stay recovered for this long before the record ends
BVCEO = 1.4         # V, npn13g2 (SG13G2 Process Specification, Rev. 1.2, section 3.1)


def read_record(path):
    """Columns time, vsrc, vin, vout and vce_PAIR_SIDE for each pair."""
    columns = read_columns(path, ("time", "vsrc", "vin", "vout"))
    if not any(name.startswith("vce_") for name in columns):
        raise MeasurementError(f"{path}: no collector-emitter column (vce_*)")
    return columns


def available_dbm(emf):
    return 10 * np.log10(np.abs(emf) ** 2 / (8 * SOURCE) / 1e-3)


def peaks(columns):
    """Largest collector-emitter voltage of each pair, both sides together."""
    result = {}
    for name in columns:
        if not name.startswith("vce_"):
            continue
        pair = name[4:].rsplit("_", 1)[0]
        result[pair] = max(result.get(pair, -np.inf), float(np.max(columns[name])))
    return result


def input_within(columns, limit=BVCEO, frequency=F0):
    """Highest drive before any pair's collector-emitter voltage first passes limit.

    The drive of each whole cycle is the source's available power. With no
    cycle past the limit it is the largest drive of the record.
    """
    time = columns["time"]
    starts, source = demodulate(time, columns["vsrc"], frequency)
    if len(starts) < 2 or np.any(np.abs(source) == 0):
        raise MeasurementError("no input tone")
    level = available_dbm(source)
    vce = np.max([columns[name] for name in columns if name.startswith("vce_")], axis=0)
    cycle = np.minimum(((time - starts[0]) * frequency).astype(int), len(starts) - 1)
    highest = np.full(len(starts), -np.inf)
    np.maximum.at(highest, cycle, vce)
    past = np.flatnonzero(highest > limit)
    if len(past) == 0:
        return float(np.max(level))
    return float(np.max(level[:past[0]])) if past[0] > 0 else float(level[0])


def recovery(columns, frequency=F0):
    """Gain before the overdrive, the largest drive and the time for the gain to come back.

    The gain is |vout|/|vin| of each whole cycle. The overdrive ends with the
    last cycle whose drive is within 1 dB of the largest, and the gain has
    recovered from the first cycle on which every later cycle lies within
    WITHIN dB of the gain before the overdrive.
    """
    time = columns["time"]
    starts, source = demodulate(time, columns["vsrc"], frequency)
    _, vin = demodulate(time, columns["vin"], frequency)
    _, vout = demodulate(time, columns["vout"], frequency)
    if len(starts) < 2 or np.any(np.abs(source) == 0) or np.any(np.abs(vin) == 0):
        raise MeasurementError("no input tone")
    level = available_dbm(source)
    gain_db = 20 * np.log10(np.abs(vout) / np.abs(vin))

    top = int(np.argmax(level))
    held = np.flatnonzero((starts >= SETTLE) & (np.arange(len(starts)) < top)
                          & (np.abs(level - level[0]) <= HELD))
    if len(held) < REFERENCE:
        raise MeasurementError("too few held cycles before the overdrive")
    before = float(np.median(gain_db[held]))

    strong = np.flatnonzero(level >= level[top] - 1)
    last = strong[-1]
    if last + 1 >= len(starts) or abs(level[-1] - level[0]) > 1:
        raise MeasurementError("the drive never drops back")
    end_of_drive = starts[last] + 1 / frequency

    after = np.arange(last + 1, len(starts))
    outside = after[np.abs(gain_db[after] - before) > WITHIN]
    first = outside[-1] + 1 if len(outside) else after[0]
    if first >= len(starts) or starts[-1] + 1 / frequency - starts[first] < AFTER:
        raise MeasurementError(f"the gain is not back within {WITHIN:g} dB "
                               f"for {AFTER * 1e9:g} ns before the record ends")
    return {"gain_db": before,
            "input_max_dbm": float(level[top]),
            "recovery_ns": float(max(starts[first] - end_of_drive, 0) * 1e9)}


def figures(folder):
    columns = read_record(folder / "rx_overdrive.txt")
    result = recovery(columns)
    pairs = peaks(columns)
    values = {"vce_peak_v": max(pairs.values())}
    values.update({f"vce_{pair}_v": value for pair, value in pairs.items()})
    values.update({"rx_voltage_gain_db": result["gain_db"],
                   "input_max_dbm": result["input_max_dbm"],
                   "input_within_bvceo_dbm": input_within(columns),
                   "recovery_ns": result["recovery_ns"]})
    return values


def main(argv=None):
    return run("rx_overdrive", "Peak collector-emitter voltages and gain recovery of the RX overdrive bench.",
               figures, argv)


if __name__ == "__main__":
    sys.exit(main())
