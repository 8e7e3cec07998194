import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from meas.common import MeasurementError, read_columns
from meas.compression import demodulate
from meas.sparam import mixed_mode, read_matrix

F0 = 28e9
W0 = 2 * math.pi * F0
Z0 = 100.0                 # differential port impedance
FIT_BAND = (24e9, 32e9)    # forward shape and port susceptance
PORT_Q = 30.0              # Q of the inductive port branch at f0
TAU_PORT = PORT_Q / W0
TAU_MAX = 1e-9             # all-pass time constant, beyond it the all-pass is -1 in band
WINDOW = 0.15e-9           # end of each held level that is read
MIN_CYCLES = 3
LEVEL_RESOLUTION = 1e-3    # dB, a level held within it is one level
ONE_DB = 10 ** (-1 / 20)


# S-PARAMETERS
def differential(path):
    """Frequency and the 2x2 differential S matrix (com, ant) of a 4-port file."""
    frequency, s = read_matrix(path)
    dd, _ = mixed_mode(frequency, s)
    return frequency, dd


def admittance(s, z0=Z0):
    identity = np.eye(2)
    return np.array([(identity - m) @ np.linalg.inv(identity + m) / z0 for m in s])


def transducer_gain(s, mode):
    forward = s[:, 1, 0] if mode == "tx" else s[:, 0, 1]
    return 20 * np.log10(np.abs(forward))


def at_f0(frequency, values):
    if not frequency[0] <= F0 <= frequency[-1]:
        raise MeasurementError("28 GHz lies outside the sweep")
    return np.interp(F0, frequency, values.real) + 1j * np.interp(F0, frequency, values.imag) \
        if np.iscomplexobj(values) else float(np.interp(F0, frequency, values))


def band(frequency):
    mask = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if mask.sum() < 9:
        raise MeasurementError("the sweep does not resolve 24 to 32 GHz")
    return mask


# MODEL RESPONSES
# The same expressions as model/rostrx.va, at s = j 2 pi f.
def resonator(frequency, f_res, q):
    ratio = frequency / f_res
    return (1j * ratio / q) / (1 - ratio ** 2 + 1j * ratio / q)


def allpass(frequency, tau):
    return 2 / (1 + 2j * math.pi * frequency * tau) - 1


def forward(frequency, p):
    return forward_response(frequency, p)


def forward_response(frequency, p):
    return (p["gm"] * allpass(frequency, p["tau"]) * resonator(frequency, p["f1"], p["q1"])
            * resonator(frequency, p["f2"], p["q2"]))


def port(frequency, p):
    s = 2j * math.pi * frequency
    return p["g"] + s * p["c"] + p["gl"] / (1 + s * TAU_PORT)


def exact_at_f0(target, f1, q1, f2, q2):
    """gm and tau that make the forward term equal target at f0 for this shape."""
    rest = target / (resonator(F0, f1, q1) * resonator(F0, f2, q2))
    phase = math.atan2(rest.imag, rest.real)
    gm = abs(rest)
    if phase > 0:
        gm, phase = -gm, phase - math.pi
    tau = min(max(math.tan(-phase / 2) / W0, 1e-16), TAU_MAX)
    return gm, tau


# FITS
def fit_forward(frequency, y):
    """Two resonators and an all-pass over the fit band, exact at f0."""
    mask = band(frequency)
    f, target = frequency[mask], y[mask]
    y0 = at_f0(frequency, y)
    if abs(y0) == 0 or not np.all(np.isfinite(target)) or np.any(target == 0):
        raise MeasurementError("forward admittance is zero or not finite")

    def shape(x):
        f1, q1, f2, q2 = np.exp(x)
        gm, tau = exact_at_f0(y0, f1, q1, f2, q2)
        p = {"gm": gm, "tau": tau, "f1": f1, "q1": q1, "f2": f2, "q2": q2}
        return p, np.log(forward(f, p) / target)

    def residual(x):
        error = shape(x)[1]
        error = error.real + 1j * np.angle(np.exp(1j * error.imag))
        return np.concatenate([error.real, error.imag])

    peak = f[np.argmax(np.abs(target))]
    lower = np.log([15e9, 0.3, 15e9, 0.3])
    upper = np.log([45e9, 50, 45e9, 50])
    best = None
    for spread in (1.0, 1.08):
        for q in (1.5, 4.0, 10.0):
            start = np.log([peak / spread, q, peak * spread, q])
            result = least_squares(residual, start, bounds=(lower, upper), x_scale=1.0)
            if best is None or result.cost < best.cost:
                best = result
    p, _ = shape(best.x)
    if p["f1"] > p["f2"]:   # the lower resonator goes ahead of the tanh
        p["f1"], p["q1"], p["f2"], p["q2"] = p["f2"], p["q2"], p["f1"], p["q1"]
    p["rms_error_db"] = float(np.sqrt(np.mean(best.fun[:len(f)] ** 2)) * 20 / math.log(10))
    return p


def fit_port(frequency, y):
    """g, c and the inductive branch gl: exact at f0, c set by the band."""
    mask = band(frequency)
    f, target = frequency[mask], y[mask]
    y0 = at_f0(frequency, y)
    branch = 1 / (1 + 1j * W0 * TAU_PORT)   # branch admittance per unit gl at f0

    def solve(c):
        gl = (y0.imag - W0 * c) / branch.imag
        return {"g": y0.real - gl * branch.real, "c": c, "gl": gl}

    def error(c):
        return float(np.sum((port(f, solve(c)).imag - target.imag) ** 2))

    c_min = max(0.0, y0.imag / W0)
    c_max = c_min + 2e-12
    c = minimize_scalar(error, bounds=(c_min, c_max), method="bounded",
                        options={"xatol": 1e-18}).x
    p = solve(c)
    p["gl"] = max(p["gl"], 0.0)
    return p


def check_passive(params):
    """A port with negative conductance would make the model oscillate on its own."""
    for key in (f"{mode}_g{side}" for mode in ("tx", "rx") for side in ("com", "ant")):
        if params[key] <= 0:
            raise MeasurementError(f"{key}: port conductance {params[key]:.3g} S is not positive,"
                                   " so the block is active at that port")


def fit_reverse(frequency, y):
    y0 = at_f0(frequency, y)
    return {"g": float(y0.real), "c": float(y0.imag / W0)}


def fit_linear(frequency, s_tx, s_rx):
    """Every small-signal parameter of both modes from the block's two sweeps.

    The ports and the reverse term are fitted first. The forward term is then
    fitted to the admittance that, with those ports, gives the block's own
    forward S-parameter, so that the port fits' errors across the band do not
    show up in the model's gain.
    """
    y0 = 1 / Z0
    s2 = 2j * math.pi * frequency
    params = {}
    for mode, s, forward_index, reverse_index in (("tx", s_tx, (1, 0), (0, 1)),
                                                   ("rx", s_rx, (0, 1), (1, 0))):
        y = admittance(s)
        rev = fit_reverse(frequency, y[:, reverse_index[0], reverse_index[1]])
        com = fit_port(frequency, y[:, 0, 0])
        ant = fit_port(frequency, y[:, 1, 1])
        reverse = rev["g"] + s2 * rev["c"]
        loop = (y0 + port(frequency, com)) * (y0 + port(frequency, ant))
        s_forward = s[:, forward_index[0], forward_index[1]]
        fwd = fit_forward(frequency, s_forward * loop / (s_forward * reverse - 2 * y0))
        for name in ("gm", "f1", "q1", "f2", "q2", "tau"):
            params[f"{mode}_{name}"] = fwd[name]
        params[f"{mode}_grev"], params[f"{mode}_crev"] = rev["g"], rev["c"]
        for name, fitted in (("com", com), ("ant", ant)):
            params[f"{mode}_g{name}"] = fitted["g"]
            params[f"{mode}_c{name}"] = fitted["c"]
            params[f"{mode}_gl{name}"] = fitted["gl"]
        params[f"{mode}_shape_error_db"] = fwd["rms_error_db"]
    return params


def scattering(y, z0=Z0):
    identity = np.eye(2)
    return np.array([(identity - z0 * m) @ np.linalg.inv(identity + z0 * m) for m in y])


def model_admittance(frequency, params, mode):
    """The model's short-circuit admittance matrix in one mode, small signal."""
    p = {key[3:]: value for key, value in params.items() if key.startswith(mode + "_")}
    s2 = 2j * math.pi * frequency
    y = np.zeros((len(frequency), 2, 2), complex)
    y[:, 0, 0] = port(frequency, {"g": p["gcom"], "c": p["ccom"], "gl": p["glcom"]})
    y[:, 1, 1] = port(frequency, {"g": p["gant"], "c": p["cant"], "gl": p["glant"]})
    forward, reverse = ((1, 0), (0, 1)) if mode == "tx" else ((0, 1), (1, 0))
    y[:, forward[0], forward[1]] = forward_response(frequency, p)
    y[:, reverse[0], reverse[1]] = p["grev"] + s2 * p["crev"]
    return y


# HELD TONES
def held_levels(columns, source, load, frequency=F0, load_ohm=Z0):
    """Gain and output power at the end of each held level of a staircase.

    columns holds time, the source and load voltages and level, the available
    power in dBm that the deck held. Returns level, complex gain load/source
    and output power in dBm, one row a level, in time order.
    """
    time, level = columns["time"], columns["level"]
    _, v_in = demodulate(time, columns[source], frequency)
    starts, v_out = demodulate(time, columns[load], frequency)
    if len(starts) == 0:
        raise MeasurementError("the record is shorter than one cycle")
    ends = starts + 1 / frequency

    # runs of constant level, each read over its last WINDOW
    steps = np.round(level / LEVEL_RESOLUTION)
    boundaries = np.concatenate([[0], np.flatnonzero(np.diff(steps) != 0) + 1, [len(time)]])
    rows = []
    for first, last in zip(boundaries[:-1], boundaries[1:]):
        begin, end = time[first], time[last - 1]
        if end - begin < WINDOW:
            continue
        pick = (starts >= end - WINDOW - 0.5 / frequency) & (ends <= end + 1e-15)
        if pick.sum() < MIN_CYCLES:
            continue
        if np.any(np.abs(v_in[pick]) == 0):
            raise MeasurementError("no source tone")
        gain = np.mean(v_out[pick] / v_in[pick])
        power = 10 * np.log10(np.mean(np.abs(v_out[pick]) ** 2) / (2 * load_ohm) / 1e-3)
        rows.append((float(level[first]), gain, power))
    if len(rows) < 3:
        raise MeasurementError("fewer than three held levels in the record")
    return rows


def compression_point(rows):
    """Output power and phase change where the gain has fallen 1 dB below the first level's."""
    reference = rows[0][1]
    compression = np.array([20 * np.log10(abs(g / reference)) for _, g, _ in rows])
    phase = np.array([math.degrees(np.angle(g / reference)) for _, g, _ in rows])
    power = np.array([p for _, _, p in rows])
    past = np.flatnonzero(compression <= -1)
    if len(past) == 0:
        raise MeasurementError("the gain never fell by 1 dB over the held levels")
    k = past[0]
    if k < 2:
        raise MeasurementError("the gain fell by 1 dB at the first level above the reference")
    weight = (-1 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return {"op1db_dbm": float(power[k - 1] + weight * (power[k] - power[k - 1])),
            "ampm_1db_deg": float(phase[k - 1] + weight * (phase[k] - phase[k - 1])),
            "gain_db": float(20 * np.log10(abs(reference)))}


# COMPRESSION
def describing(a, kpm, points=512):
    """Fundamental gain of F(u) = tanh(u) + kpm d/dtheta (u - tanh u) at u = a sin theta."""
    theta = 2 * np.pi * np.arange(points) / points
    u = a * np.sin(theta)
    saturated = np.tanh(u)
    lost = u - saturated
    derivative = np.gradient(np.concatenate([lost[-1:], lost, lost[:1]]), theta[1] - theta[0])[1:-1]
    out = saturated + kpm * derivative
    first = 2 / points * np.sum(out * np.exp(-1j * theta))
    return first / (-1j * a)


def one_db_amplitude(kpm):
    return brentq(lambda a: abs(describing(a, kpm)) - ONE_DB, 1e-3, 20.0, xtol=1e-10)


def fit_compression(op1db_dbm, ampm_deg, h2_f0, load_admittance):
    """isat and kpm of one mode's forward path.

    op1db_dbm and ampm_deg are the output power and the phase change at the 1 dB
    point; h2_f0 is the output resonator at f0 and load_admittance the output
    port's admittance plus that of the 100 ohm load.
    """
    if not (math.isfinite(op1db_dbm) and math.isfinite(ampm_deg)):
        raise MeasurementError("compression point is not finite")

    def phase_error(kpm):
        return math.degrees(np.angle(describing(one_db_amplitude(kpm), kpm))) - ampm_deg

    # Beyond |kpm| = 0.8 the quadrature term alone keeps the gain within 1 dB.
    if phase_error(-0.8) * phase_error(0.8) > 0:
        raise MeasurementError(f"phase change of {ampm_deg:.3g} deg at 1 dB is beyond the model")
    kpm = 0.0 if ampm_deg == 0 else brentq(phase_error, -0.8, 0.8, xtol=1e-9)
    a1 = one_db_amplitude(kpm)
    v_out = math.sqrt(2 * Z0 * 10 ** (op1db_dbm / 10) * 1e-3)
    current = v_out * abs(load_admittance)
    isat = current / (abs(h2_f0) * ONE_DB * a1)
    return {"isat": isat, "kpm": kpm}


# MODEL CARD
CARD_ORDER = [f"{mode}_{name}" for mode in ("tx", "rx") for name in (
    "gm", "f1", "q1", "f2", "q2", "tau", "isat", "kpm", "grev", "crev",
    "gcom", "ccom", "glcom", "gant", "cant", "glant")]


def model_card(params, name="rostrx_fit"):
    missing = [key for key in CARD_ORDER if key not in params]
    if missing:
        raise MeasurementError(f"model card lacks {', '.join(missing)}")
    lines = [f".model {name} rostrx tau_port={TAU_PORT:.9g}"]
    lines += [f"+ {key}={params[key]:.9g}" for key in CARD_ORDER]
    return "\n".join(lines) + "\n"


def write_params(path, params):
    Path(path).write_text("".join(f"{key} = {value:.9g}\n" for key, value in params.items()))


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise MeasurementError(f"{path}:{number}: not 'name = value'")
        try:
            value = float(parts[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        params[parts[0].strip()] = value
    missing = [key for key in CARD_ORDER if key not in params]
    if missing:
        raise MeasurementError(f"{path}: lacks {', '.join(missing)}")
    return params


def read_tone(path, source, load):
    return read_columns(path, ("time", source, load, "level"))
