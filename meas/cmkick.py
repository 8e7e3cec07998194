import sys
from pathlib import Path

import numpy as np

from meas.common import MeasurementError, run

CASES = ("tx_mid", "tx_ant", "rx_mid", "rx_ant")
KICK = 1e-9        # the deck centres its kick 0.1 ns later
DELAY = 10e-9      # where the envelope is read, after the kick
WINDOW = 1e-9      # envelope window centred on DELAY, two cycles at 2 GHz
BASELINE = 0.2e-9  # quiet stretch before the kick
FLOOR = 1e-6       # ngspice's default vntol; anything below is numerical


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise MeasurementError(f"{path}: expected two columns, time and vcm")
    time, vcm = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not increasing")
    return time, vcm


def decay_db(time, vcm, kick=KICK, delay=DELAY, window=WINDOW, floor=FLOOR):
    """dB fall of the common-mode ring from its peak to its envelope at kick + delay.

    A ring that has died into the floor reads as peak/floor, a large decay.
    A kick that cannot be seen, or a record too short, is an error.
    """
    if time[0] > kick - BASELINE or time[-1] < kick + delay + window / 2:
        raise MeasurementError("record does not span the baseline and the envelope window")
    quiet = (time >= kick - BASELINE) & (time < kick)
    if quiet.sum() < 2:
        raise MeasurementError("no samples before the kick")
    ring = vcm - np.mean(vcm[quiet])

    after = (time >= kick) & (time < kick + delay - window / 2)
    late = (time >= kick + delay - window / 2) & (time <= kick + delay + window / 2)
    if late.sum() < 2:
        raise MeasurementError("no samples in the envelope window")
    peak = np.max(np.abs(ring[after]))
    if peak < 10 * floor:
        raise MeasurementError(f"kick not seen (peak {peak:.3g} V)")
    envelope = max(np.max(np.abs(ring[late])), floor)
    return 20 * np.log10(peak / envelope)


def figures(folder, **options):
    folder = Path(folder)
    values = {}
    for case in CASES:
        time, vcm = read_waveform(folder / f"cmkick_{case}.txt")
        values[f"decay_{case}_db"] = decay_db(time, vcm, **options)
    values["decay_db"] = min(values.values())
    return values


def main(argv=None):
    return run("cmkick", "Common-mode ring decay of the cmkick bench.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
