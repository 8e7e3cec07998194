import sys
from pathlib import Path

import numpy as np
import skrf

from meas.common import MeasurementError, run

F0 = 28e9
BAND = (26.5e9, 29.5e9)
SPAN = (1e9, 80e9)
BAND_POINTS = 5   # least number of points that resolves the band


def read_matrix(path):
    """Read a 4x4 S matrix written by ngspice wrdata (singlescale, vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0].lower() != "frequency":
        raise MeasurementError(f"{path}: header does not start with frequency")

    # each complex vector takes two columns under the same name
    columns = {}
    for index in range(1, len(names) - 1, 2):
        if names[index] != names[index + 1]:
            raise MeasurementError(f"{path}: column {names[index]} is not complex")
        columns[names[index].upper()] = index
    missing = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)
               if f"S_{i}_{j}" not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")

    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")

    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency is not increasing")
    s = np.empty((len(frequency), 4, 4), complex)
    for i in range(4):
        for j in range(4):
            column = columns[f"S_{i + 1}_{j + 1}"]
            s[:, i, j] = data[:, column] + 1j * data[:, column + 1]
    return frequency, s


def mixed_mode(frequency, s):
    """Differential and common-mode two-ports, port 1 com and port 2 ant.

    Single-ended ports are com_p, com_n, ant_p, ant_n, each 50 ohm.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=s, z0=50)
    network.se2gmm(p=2)
    mm = network.s
    return mm[:, 0:2, 0:2], mm[:, 2:4, 2:4]


def stability(two_port):
    s11, s12 = two_port[:, 0, 0], two_port[:, 0, 1]
    s21, s22 = two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def db(x):
    return 20 * np.log10(np.maximum(np.abs(x), 1e-15))


def at_f0(frequency, values):
    if not frequency[0] <= F0 <= frequency[-1]:
        raise MeasurementError("28 GHz lies outside the sweep")
    return float(np.interp(F0, frequency, values))


def band_mask(frequency):
    mask = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if mask.sum() < BAND_POINTS:
        raise MeasurementError("the sweep does not resolve 26.5 to 29.5 GHz")
    return mask


def span_mask(frequency):
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        raise MeasurementError("the sweep does not cover 1 to 80 GHz")
    return (frequency >= SPAN[0] * 0.999) & (frequency <= SPAN[1] * 1.001)


def mode_figures(path, mode):
    frequency, s = read_matrix(path)
    dd, cc = mixed_mode(frequency, s)
    band = band_mask(frequency)
    span = span_mask(frequency)

    # TX runs com to ant (Sdd21); RX runs ant to com (Sdd12)
    forward, reverse = (dd[:, 1, 0], dd[:, 0, 1]) if mode == "tx" else (dd[:, 0, 1], dd[:, 1, 0])

    k_dd, delta_dd = stability(dd)
    k_cc, delta_cc = stability(cc)
    k_min = min(np.min(k_dd[span]), np.min(k_cc[span]))
    delta_max = max(np.max(delta_dd[span]), np.max(delta_cc[span]))
    if not (np.isfinite(k_min) and np.isfinite(delta_max)):
        raise MeasurementError(f"{path}: K or delta is not finite")

    return {
        f"{mode}_gain_db": at_f0(frequency, db(forward)),
        f"{mode}_isolation_db": float(np.max(db(reverse[band]))),
        f"{mode}_k_min": float(k_min),
        f"{mode}_delta_max": float(delta_max),
        f"{mode}_s11_db": float(np.max(db(dd[band, 0, 0]))),
        f"{mode}_s22_db": float(np.max(db(dd[band, 1, 1]))),
    }


def figures(folder):
    folder = Path(folder)
    result = {}
    for mode in ("tx", "rx"):
        result.update(mode_figures(folder / f"sparam_{mode}.txt", mode))
    return result


def main(argv=None):
    return run("sparam", "Mixed-mode figures of the sparam bench.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
