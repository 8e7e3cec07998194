import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model_fit as fit  # noqa: E402
from meas.common import MeasurementError  # noqa: E402

BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "rostrx.va"

# Any of these in an ngspice or OpenVAF log voids the run. ngspice -b exits 0
# after most of them.
TROUBLE = re.compile(r"error|aborted|too small|singular|unrecognized|not found|"
                     r"cannot|can't|failed|no such", re.IGNORECASE)

# HELD LEVELS
# The staircase is placed from the block's own small-signal gain, so that the
# 1 dB point of each mode falls inside it at every corner. A first guess of
# the output 1 dB point sets the middle of the steps.
GUESS_DBM = {"tx": 4.0, "rx": -10.0}
REFERENCE_BELOW = 25.0     # reference level below the guessed input 1 dB point
STEPS = np.arange(-12.0, 8.1, 1.0)
FIRST_NS = 1.0
DWELL_NS = 0.5
EDGE_PS = 20       # tanh steps: PWL corners stalled the cold idle devices


# PRINTED FIGURES
# signoff shows the first figures of a run on its one line, so the model's and
# the chain's gains lead. On a failure the figures found so far are printed
# before the error, so that a fault shows which fitted value moved.
HEADLINE = ("model_tx_gain_db", "model_rx_gain_db", "transistor_tx_gain_db",
            "transistor_rx_gain_db", "tx_gain_error_db", "rx_gain_error_db",
            "block_tx_gain_db", "block_rx_gain_db")
FIGURES = {}


def figure(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    FIGURES[name] = value


def print_figures(figures=FIGURES):
    first = [name for name in HEADLINE if name in figures]
    for name in first + [name for name in figures if name not in first]:
        print(f"{name} = {figures[name]:.6g}")


def check_log(text, what):
    bad = [line for line in text.splitlines() if TROUBLE.search(line)]
    if bad:
        raise MeasurementError(f"{what}: {bad[0].strip()}")


def ngspice(deck, folder, outputs, env):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{Path(deck).name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, f"{Path(deck).name} ({log})")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"{Path(deck).name}: wrote no {name}")


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise MeasurementError("openvaf is not on PATH")
    target = folder / "rostrx.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "--target_cpu", "generic", "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed: {(result.stdout + result.stderr).strip()[:300]}")
    return target


def staircase(levels):
    """B-source expression of smooth steps through levels, and its length in ns."""
    terms = [f"{levels[0]:.4g}"]
    for index, (low, high) in enumerate(zip(levels[:-1], levels[1:])):
        centre = FIRST_NS + index * DWELL_NS
        terms.append(f"{(high - low) / 2:.4g}*(1+tanh((time-{centre:.4g}n)/{EDGE_PS}p))")
    return " + ".join(terms), FIRST_NS + (len(levels) - 1) * DWELL_NS


def write_levels(folder, gains):
    lines = []
    stop = 0.0
    for mode in ("tx", "rx"):
        centre = GUESS_DBM[mode] + 1 - gains[mode]
        expression, end = staircase([centre - REFERENCE_BELOW] + list(centre + STEPS))
        stop = max(stop, end)
        lines.append(f"blevel_{mode} level_{mode} 0 v = {expression}")
    lines.append(f".param tstop={stop:.4g}n")
    lines.append(".csparam tstop={tstop}")
    (folder / "tone_levels.inc").write_text("\n".join(lines) + "\n")


def compression(folder, prefix):
    result = {}
    for mode, source, load in (("tx", "vcom", "vant"), ("rx", "vant", "vcom")):
        columns = fit.read_tone(folder / f"{prefix}_tone_{mode}.txt", source, load)
        result[mode] = fit.compression_point(fit.held_levels(columns, source, load))
    return result


def gains_at_f0(path):
    frequency, s = fit.differential(path)
    return {"tx": fit.at_f0(frequency, fit.transducer_gain(s, "tx")),
            "rx": fit.at_f0(frequency, fit.transducer_gain(s, "rx")),
            "tx_isolation": fit.at_f0(frequency, fit.transducer_gain(s, "rx")),
            "rx_isolation": fit.at_f0(frequency, fit.transducer_gain(s, "tx"))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name) or not Path(os.environ[name]).exists():
            raise MeasurementError(f"{name} is not set or does not exist")
    env = dict(os.environ)

    # BLOCK RUNS
    ngspice(BENCHES / "model_block_sp.sp", folder, ["block_sp_tx.txt", "block_sp_rx.txt"], env)
    frequency, s_tx = fit.differential(folder / "block_sp_tx.txt")
    frequency_rx, s_rx = fit.differential(folder / "block_sp_rx.txt")
    if not np.array_equal(frequency, frequency_rx):
        raise MeasurementError("TX and RX sweeps differ")
    block = {"tx": fit.at_f0(frequency, fit.transducer_gain(s_tx, "tx")),
             "rx": fit.at_f0(frequency, fit.transducer_gain(s_rx, "rx"))}
    write_levels(folder, block)
    ngspice(BENCHES / "model_block_compression.sp", folder,
            ["block_tone_tx.txt", "block_tone_rx.txt"], env)
    block_compression = compression(folder, "block")

    figure("block_tx_gain_db", block["tx"])
    figure("block_rx_gain_db", block["rx"])
    for mode in ("tx", "rx"):
        figure(f"block_{mode}_op1db_dbm", block_compression[mode]["op1db_dbm"])
        figure(f"block_{mode}_ampm_1db_deg", block_compression[mode]["ampm_1db_deg"])

    # FIT
    # The figures are printed before the checks, so that a fault shows which
    # fitted value moved.
    params = fit.fit_linear(frequency, s_tx, s_rx)
    for mode in ("tx", "rx"):
        p = {key[3:]: value for key, value in params.items() if key.startswith(mode + "_")}
        figure(f"fit_{mode}_gm_ms", p["gm"] * 1e3)
        figure(f"fit_{mode}_f1_ghz", p["f1"] / 1e9)
        figure(f"fit_{mode}_q1", p["q1"])
        figure(f"fit_{mode}_f2_ghz", p["f2"] / 1e9)
        figure(f"fit_{mode}_q2", p["q2"])
        figure(f"fit_{mode}_tau_ps", p["tau"] * 1e12)
        figure(f"fit_{mode}_shape_error_db", p["shape_error_db"])
        figure(f"fit_{mode}_grev_us", p["grev"] * 1e6)
        figure(f"fit_{mode}_crev_af", p["crev"] * 1e18)
        for side in ("com", "ant"):
            figure(f"fit_{mode}_g{side}_ms", p[f"g{side}"] * 1e3)
            figure(f"fit_{mode}_c{side}_ff", p[f"c{side}"] * 1e15)
            figure(f"fit_{mode}_gl{side}_ms", p[f"gl{side}"] * 1e3)
    fit.check_passive(params)

    for mode, out in (("tx", "ant"), ("rx", "com")):
        load = fit.port(fit.F0, {"g": params[f"{mode}_g{out}"], "c": params[f"{mode}_c{out}"],
                                 "gl": params[f"{mode}_gl{out}"]}) + 1 / fit.Z0
        h2 = fit.resonator(fit.F0, params[f"{mode}_f2"], params[f"{mode}_q2"])
        point = block_compression[mode]
        params[f"{mode}_op1db"] = point["op1db_dbm"]
        params[f"{mode}_ampm_1db"] = point["ampm_1db_deg"]
        params.update({f"{mode}_{key}": value for key, value in fit.fit_compression(
            point["op1db_dbm"], point["ampm_1db_deg"], h2, load).items()})
        figure(f"fit_{mode}_isat_ma", params[f"{mode}_isat"] * 1e3)
        figure(f"fit_{mode}_kpm", params[f"{mode}_kpm"])
    (folder / "model_card.inc").write_text(fit.model_card(params))
    fit.write_params(folder / "model_params.txt", params)

    # MODEL RUNS
    env["MODEL_OSDI"] = str(compile_model(folder))
    ngspice(BENCHES / "model_va_sp.sp", folder, ["model_sp_tx.txt", "model_sp_rx.txt"], env)
    ngspice(BENCHES / "model_va_tone.sp", folder, ["model_tone_tx.txt", "model_tone_rx.txt"], env)
    model = {"tx": gains_at_f0(folder / "model_sp_tx.txt"), "rx": gains_at_f0(folder / "model_sp_rx.txt")}
    model_compression = compression(folder, "model")
    for mode, s_block in (("tx", s_tx), ("rx", s_rx)):
        frequency_model, s_model = fit.differential(folder / f"model_sp_{mode}.txt")
        if not np.array_equal(frequency, frequency_model):
            raise MeasurementError("model and block sweeps differ")
        band = (frequency >= 26.5e9) & (frequency <= 29.5e9)
        error = fit.transducer_gain(s_model, mode) - fit.transducer_gain(s_block, mode)
        figure(f"model_{mode}_band_error_db", float(np.max(np.abs(error[band]))))
    figure("model_tx_isolation_db", model["tx"]["tx_isolation"])
    figure("model_rx_isolation_db", model["rx"]["rx_isolation"])
    for mode in ("tx", "rx"):
        figure(f"model_{mode}_op1db_dbm", model_compression[mode]["op1db_dbm"])
        figure(f"model_{mode}_ampm_1db_deg", model_compression[mode]["ampm_1db_deg"])

    # WHOLE CHAIN
    ngspice(BENCHES / "model_top.sp", folder, ["top_sp_tx.txt", "top_sp_rx.txt"], env)
    top = {"tx": gains_at_f0(folder / "top_sp_tx.txt"), "rx": gains_at_f0(folder / "top_sp_rx.txt")}
    figure("tx_gain_error_db", abs(model["tx"]["tx"] - top["tx"]["tx"]))
    figure("model_tx_gain_db", model["tx"]["tx"])
    figure("transistor_tx_gain_db", top["tx"]["tx"])
    figure("rx_gain_error_db", abs(model["rx"]["rx"] - top["rx"]["rx"]))
    figure("model_rx_gain_db", model["rx"]["rx"])
    figure("transistor_rx_gain_db", top["rx"]["rx"])
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (MeasurementError, OSError, ValueError, RuntimeError) as error:
        print_figures()
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures()
    sys.exit(status)
