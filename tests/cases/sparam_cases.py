import numpy as np

# single-ended ports com_p, com_n, ant_p, ant_n; mixed-mode ports d_com, d_ant, c_com, c_ant
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)


def grid(step=0.5e9):
    return np.arange(1e9, 80e9 + step / 2, step)


def balanced_pad(frequency, loss_db):
    """Two matched 50 ohm pads, com_p to ant_p and com_n to ant_n."""
    a = 10 ** (-loss_db / 20)
    s = np.zeros((len(frequency), 4, 4), complex)
    s[:, 2, 0] = s[:, 0, 2] = a
    s[:, 3, 1] = s[:, 1, 3] = a
    return s


def from_mixed(dd, cc):
    """Single-ended S from differential and common-mode two-ports, no mode conversion."""
    mixed = np.zeros((len(dd), 4, 4), complex)
    mixed[:, 0:2, 0:2] = dd
    mixed[:, 2:4, 2:4] = cc
    return MODES.T @ mixed @ MODES


def two_port(frequency, s11, s21, s12, s22):
    s = np.empty((len(frequency), 2, 2), complex)
    for (i, j), value in {(0, 0): s11, (1, 0): s21, (0, 1): s12, (1, 1): s22}.items():
        s[:, i, j] = np.broadcast_to(value, frequency.shape)
    return s


def write(path, frequency, s):
    """The layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = ["frequency"]
    columns = [frequency]
    for i in range(4):
        for j in range(4):
            names += [f"S_{i + 1}_{j + 1}"] * 2
            columns += [s[:, i, j].real, s[:, i, j].imag]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")
