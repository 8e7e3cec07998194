import sys

import numpy as np

from meas.common import MeasurementError, read_columns, run

BOLTZMANN = 1.380649e-23
T0 = 290.0   # reference temperature of the noise figure, K
F0 = 28e9


def read_noise(path):
    """Columns frequency, inoise_spectrum (V/sqrt(Hz) at the source EMF), kelvin, rsource."""
    return read_columns(path, ("frequency", "inoise_spectrum", "kelvin", "rsource"))


def noise_figure_db(inoise, kelvin, rsource):
    """IEEE noise figure, the source taken at 290 K.

    inoise is referred to the EMF of a source of resistance rsource that sits
    at the run's temperature, so the source's own share is 4kTR at that
    temperature and the rest is added by the circuit.
    """
    if kelvin <= 0 or rsource <= 0:
        raise MeasurementError("temperature and source resistance must be positive")
    source = 4 * BOLTZMANN * kelvin * rsource
    added = inoise ** 2 - source
    if added < -1e-6 * source:
        raise MeasurementError("input noise is below that of the source resistance")
    return 10 * np.log10(1 + max(added, 0.0) / (4 * BOLTZMANN * T0 * rsource))


def figure(path, frequency=F0):
    columns = read_noise(path)
    near = np.flatnonzero(np.isclose(columns["frequency"], frequency, rtol=1e-6))
    if len(near) == 0:
        raise MeasurementError(f"{path}: no point at {frequency / 1e9:g} GHz")
    i = near[0]
    return noise_figure_db(columns["inoise_spectrum"][i], columns["kelvin"][i],
                           columns["rsource"][i])


def main(argv=None):
    return run("noise", "RX noise figure of the noise bench.",
               lambda folder: {"rx_nf_db": figure(folder / "noise_rx.txt")}, argv)


if __name__ == "__main__":
    sys.exit(main())
