import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import check_log, staircase  # noqa: E402
from meas import model_fit as fit  # noqa: E402
from meas.common import MeasurementError, read_columns  # noqa: E402

BENCHES = ROOT / "benches"
MODES = (("tx", "vcom", "vant"), ("rx", "vant", "vcom"))
TONES = (27.95e9, 28.05e9)
PRODUCTS = (27.85e9, 28.15e9)
TWO_TONE_BELOW = (30.0, 25.0, 20.0)   # each tone below the input 1 dB point, dB
SWEEP = np.arange(-25.0, 16.0, 1.0)   # about the input 1 dB point, dB


def run(deck, folder, outputs):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=os.environ)
    if result.returncode != 0:
        raise MeasurementError(f"{Path(deck).name}: ngspice exited with {result.returncode}")
    check_log(log.read_text(errors="replace"), f"{Path(deck).name} ({log})")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasurementError(f"{Path(deck).name}: wrote no {name}")


def gain_and_phase(folder):
    table = {}
    for mode, _, _ in MODES:
        frequency, s = fit.differential(folder / f"model_sp_{mode}.txt")
        forward = s[:, 1, 0] if mode == "tx" else s[:, 0, 1]
        table[mode] = (frequency, 20 * np.log10(np.abs(forward)), np.degrees(np.unwrap(np.angle(forward))))
    return table


def small_signal_gain(table, mode):
    frequency, gain, _ = table[mode]
    return float(np.interp(fit.F0, frequency, gain))


def sweep(folder, gains, params):
    lines, stop = [], 0.0
    inputs = {}
    for mode, _, _ in MODES:
        centre = params[f"{mode}_op1db"] + 1 - gains[mode]
        levels = [centre - 40] + list(centre + SWEEP)
        inputs[mode] = levels
        expression, end = staircase(levels)
        stop = max(stop, end)
        lines.append(f"blevel_{mode} level_{mode} 0 v = {expression}")
    lines += [f".param tstop={stop:.4g}n", ".csparam tstop={tstop}"]
    (folder / "tone_levels.inc").write_text("\n".join(lines) + "\n")
    run(BENCHES / "model_va_tone.sp", folder, ["model_tone_tx.txt", "model_tone_rx.txt"])
    result = {}
    for mode, source, load in MODES:
        rows = fit.held_levels(fit.read_tone(folder / f"model_tone_{mode}.txt", source, load), source, load)
        if len(rows) != len(inputs[mode]):
            raise MeasurementError(f"{mode}: {len(rows)} held levels read, {len(inputs[mode])} written")
        reference = rows[0][1]
        result[mode] = [(level, power, 20 * math.log10(abs(g / reference)),
                         math.degrees(np.angle(g / reference))) for level, g, power in rows[1:]]
        result[mode + "_point"] = fit.compression_point(rows)
    return result


def tone_amplitude(time, signal, frequency):
    return abs(2 / len(time) * np.sum(signal * np.exp(-2j * np.pi * frequency * time)))


def intercept(time, signal, ptone, start=2.5e-9, window=20e-9, step=0.2e-12):
    """Tone and product power at the output, OIP3 and IIP3 in dBm, from a two-tone record.

    The window must hold whole cycles of both tones and both products, and
    ptone is the available power of each tone at the input.
    """
    if time[0] > start or time[-1] < start + window - step:
        raise MeasurementError("the two-tone record does not cover its window")
    grid = start + np.arange(int(round(window / step))) * step
    sampled = np.interp(grid, time, signal)
    tones = [tone_amplitude(grid, sampled, f) for f in TONES]
    products = [tone_amplitude(grid, sampled, f) for f in PRODUCTS]
    if min(products) <= 0:
        raise MeasurementError("no third-order product in the record")
    fundamental = 10 * math.log10(np.mean(np.square(tones)) / (2 * fit.Z0) / 1e-3)
    product = 10 * math.log10(np.mean(np.square(products)) / (2 * fit.Z0) / 1e-3)
    oip3 = fundamental + (fundamental - product) / 2
    return fundamental, product, oip3, oip3 - (fundamental - ptone)


def two_tone(folder, gains, params):
    result = {}
    for mode, _, load in MODES:
        rows = []
        for below in TWO_TONE_BELOW:
            ptone = params[f"{mode}_op1db"] + 1 - gains[mode] - below
            txmode = 1 if mode == "tx" else 0
            (folder / "twotone_level.inc").write_text(f".param txmode={txmode} ptone={ptone:.4f}\n")
            (folder / "twotone.txt").unlink(missing_ok=True)
            run(BENCHES / "model_va_twotone.sp", folder, ["twotone.txt"])
            columns = read_columns(folder / "twotone.txt", ("time", load))
            rows.append((ptone, *intercept(columns["time"], columns[load], ptone)))
        result[mode] = rows
        result[mode + "_slope"] = (rows[-1][2] - rows[0][2]) / (rows[-1][0] - rows[0][0])
    return result


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the fitted rostrx model.")
    parser.add_argument("run", help="folder of a model bench run, with model_params.txt")
    parser.add_argument("out", help="folder for the records")
    parser.add_argument("--osdi", default=str(ROOT / "build/va/rostrx.osdi"))
    parser.add_argument("--name", default="tt", help="name of the records, the corner")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    folder = out / f"run_{args.name}"
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(args.osdi).is_file():
        raise MeasurementError(f"{args.osdi}: no such file, run make build")
    os.environ["MODEL_OSDI"] = str(Path(args.osdi).resolve())

    params = fit.read_params(Path(args.run) / "model_params.txt")
    (folder / "model_card.inc").write_text(fit.model_card(params))

    # GAIN AND PHASE
    run(BENCHES / "model_va_sp.sp", folder, ["model_sp_tx.txt", "model_sp_rx.txt"])
    table = gain_and_phase(folder)
    gains = {mode: small_signal_gain(table, mode) for mode, _, _ in MODES}
    for mode, _, _ in MODES:
        frequency, gain, phase = table[mode]
        write_table(out / f"model_{args.name}_{mode}_gain.txt", ("frequency_ghz", "gain_db", "phase_deg"),
                    zip(frequency / 1e9, gain, phase))
        for ghz in range(20, 37, 2):
            print(f"{mode}_gain_{ghz}ghz_db = {np.interp(ghz * 1e9, frequency, gain):.6g}")
            wrapped = (np.interp(ghz * 1e9, frequency, phase) + 180) % 360 - 180
            print(f"{mode}_phase_{ghz}ghz_deg = {wrapped:.6g}")
        slope = np.gradient(np.radians(phase), 2 * np.pi * frequency)
        print(f"{mode}_group_delay_28ghz_ps = {-np.interp(fit.F0, frequency, slope) * 1e12:.6g}")

    # AM-AM AND AM-PM
    if any(f"{mode}_op1db" not in params for mode, _, _ in MODES):
        raise MeasurementError("model_params.txt lacks the fitted 1 dB points")
    amam = sweep(folder, gains, params)
    for mode, _, _ in MODES:
        write_table(out / f"model_{args.name}_{mode}_amam.txt",
                    ("input_dbm", "output_dbm", "compression_db", "phase_deg"), amam[mode])
        point = amam[mode + "_point"]
        print(f"{mode}_op1db_dbm = {point['op1db_dbm']:.6g}")
        print(f"{mode}_ampm_1db_deg = {point['ampm_1db_deg']:.6g}")
        print(f"{mode}_psat_dbm = {max(row[1] for row in amam[mode]):.6g}")
        last = amam[mode][-1]
        print(f"{mode}_last_input_dbm = {last[0]:.6g}")
        print(f"{mode}_last_compression_db = {last[2]:.6g}")
        print(f"{mode}_last_phase_deg = {last[3]:.6g}")

    # TWO TONES
    tones = two_tone(folder, gains, params)
    for mode, _, _ in MODES:
        write_table(out / f"model_{args.name}_{mode}_ip3.txt",
                    ("tone_in_dbm", "tone_out_dbm", "im3_out_dbm", "oip3_dbm", "iip3_dbm"), tones[mode])
        low = tones[mode][0]
        print(f"{mode}_oip3_dbm = {low[3]:.6g}")
        print(f"{mode}_iip3_dbm = {low[4]:.6g}")
        print(f"{mode}_im3_slope = {tones[mode + '_slope']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
