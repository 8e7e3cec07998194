import sys

import numpy as np

from meas.common import MeasurementError, read_columns, run
from meas.compression import cycle_compression, demodulate, first_cycle_past

F0 = 28e9
SOURCE = 100.0      # differential source resistance, ohm
HOLD = 1e-9         # the deck holds the drive this long while the tanks settle
PHASES = ("0", "90", "180", "270")


def read_record(path):
    """Columns time, vsrc, vin, vout and vce_* of one load."""
    columns = read_columns(path, ("time", "vsrc", "vin", "vout"))
    if not any(name.startswith("vce_") for name in columns):
        raise MeasurementError(f"{path}: no collector-emitter column (vce_*)")
    return columns


def compression_ends(columns, frequency=F0, hold=HOLD):
    """End times of the cycles at 1 and 3 dB of compression, and the drive there.

    The gain is |vout|/|vin| of each cycle against the median of the first
    cycles after the hold, as in the compression bench. The drive is
    the available power of the source in that cycle.
    """
    _, source = demodulate(columns["time"], columns["vsrc"], frequency)
    starts, settled, _, _, compression_db = cycle_compression(columns, frequency, hold)
    drive_dbm = 10 * np.log10(np.abs(source[settled]) ** 2 / (8 * SOURCE) / 1e-3)

    result = {}
    for name, level in (("1db", -1), ("3db", -3)):
        k = first_cycle_past(compression_db, level)
        result[name] = (starts[settled[k]] + 1 / frequency, float(drive_dbm[k]))
    return result


def peak_until(columns, end):
    """Largest collector-emitter voltage of every vce column up to end."""
    time = columns["time"]
    if time[-1] < end:
        raise MeasurementError(f"record ends at {time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    up_to = time <= end
    return max(float(np.max(columns[name][up_to])) for name in columns if name.startswith("vce_"))


def figures(folder):
    nominal = read_record(folder / "loadpull_nominal.txt")
    ends = compression_ends(nominal)
    loads = {phase: read_record(folder / f"loadpull_{phase}.txt") for phase in PHASES}

    values = {}
    for name, (end, drive) in ends.items():
        per_phase = {phase: peak_until(columns, end) for phase, columns in loads.items()}
        values[f"vce_peak_{name}_v"] = max(per_phase.values())
        values.update({f"vce_{phase}deg_{name}_v": value for phase, value in per_phase.items()})
        values[f"vce_nominal_{name}_v"] = peak_until(nominal, end)
        values[f"drive_{name}_dbm"] = drive
    return values


def main(argv=None):
    return run("loadpull", "Stage 2 peak collector-emitter voltage into VSWR 2 at four phases.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
