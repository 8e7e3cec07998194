import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCY = 28e9
FINAL_DELAY = 21e-9     # final gain is read this long after the edge
FINAL_SPAN = 2e-9       # and averaged over one clock period before it
HOLD = 10e-9            # least in-band stretch before the final gain
BAND_DB = 1.0
POINTS_PER_CYCLE = 64   # uniform grid the record is resampled onto
AMPLITUDE_FLOOR = 1e-12


class SettleError(Exception):
    pass


@dataclass
class Settling:
    settle_time: float   # s after the edge
    final_gain_db: float
    times: np.ndarray    # window centres, s
    gain_db: np.ndarray


# READING
def read_wrdata(path):
    """Time, input and output from an ngspice wrdata file.

    Takes three columns (wr_singlescale) or four (a time column before each
    vector), with or without the wr_vecnames header line.
    """
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or number > 1:
                raise SettleError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 16:
        raise SettleError(f"{path}: {len(rows)} rows, too short for a transient")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() not in (3, 4):
        raise SettleError(f"{path}: expected 3 or 4 columns on every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SettleError(f"{path}: non-finite values")
    if data.shape[1] == 4:
        if not np.allclose(data[:, 0], data[:, 2], rtol=0, atol=1e-18):
            raise SettleError(f"{path}: the two time columns disagree")
        data = data[:, [0, 1, 3]]
    time, vin, vout = data.T
    step = np.diff(time)
    if np.any(step < 0):
        raise SettleError(f"{path}: time goes backwards")
    keep = np.append(step > 0, True)   # ngspice repeats breakpoints
    return time[keep], vin[keep], vout[keep]


# DEMODULATION
def cycle_gain(time, vin, vout, frequency=FREQUENCY, start=None, stop=None, window_cycles=1):
    """Gain in dB of the tone over sliding windows of whole RF cycles.

    The record is resampled onto a uniform grid and each window is projected
    onto the tone, which rejects DC and every harmonic. Returns the window
    centres and the gain.
    """
    period = 1.0 / frequency
    start = time[0] if start is None else max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    span = (time >= start) & (time <= stop)
    steps = np.diff(time[span])
    if steps.size == 0 or steps.max() > period / 4:
        coarsest = steps.max() * 1e12 if steps.size else float("nan")
        raise SettleError(f"time step up to {coarsest:.3g} ps is too coarse for "
                          f"a {frequency / 1e9:g} GHz tone")
    cycles = int(np.floor((stop - start) / period))
    if cycles < window_cycles + 1:
        raise SettleError("record holds too few RF cycles")

    grid = start + np.arange(cycles * POINTS_PER_CYCLE) * (period / POINTS_PER_CYCLE)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    per_cycle = []
    for wave in (vin, vout):
        sampled = np.interp(grid, time, wave) * phasor
        per_cycle.append(sampled.reshape(cycles, POINTS_PER_CYCLE).sum(axis=1))
    kernel = np.ones(window_cycles)
    amplitude_in, amplitude_out = (
        2 * np.abs(np.convolve(sums, kernel, mode="valid")) / (POINTS_PER_CYCLE * window_cycles)
        for sums in per_cycle)

    if np.any(amplitude_in < AMPLITUDE_FLOOR):
        raise SettleError("no input tone in part of the record")
    centres = start + (np.arange(amplitude_in.size) + window_cycles / 2) * period
    gain_db = 20 * np.log10(np.maximum(amplitude_out, AMPLITUDE_FLOOR) / amplitude_in)
    return centres, gain_db


# SETTLING
def settle(time, vin, vout, edge, frequency=FREQUENCY, final_delay=FINAL_DELAY,
           final_span=FINAL_SPAN, hold=HOLD, band_db=BAND_DB, window_cycles=1):
    """Time after edge at which the gain enters band_db of its final value and stays.

    The final gain is the mean over final_span ending final_delay after the
    edge. A gain that still leaves the band less than hold before that point
    has not settled, and is an error rather than a figure.
    """
    final = edge + final_delay
    if edge < time[0] or final > time[-1]:
        raise SettleError(f"record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns "
                          f"does not cover the edge at {edge * 1e9:.3f} ns and the final "
                          f"gain at {final * 1e9:.3f} ns")
    period = 1.0 / frequency
    centres, gain_db = cycle_gain(time, vin, vout, frequency,
                                  start=edge - window_cycles * period,
                                  stop=final + window_cycles * period,
                                  window_cycles=window_cycles)

    tail = (centres >= final - final_span) & (centres <= final)
    if not np.any(tail):
        raise SettleError("no window in the final span")
    final_gain = float(np.mean(gain_db[tail]))

    after = (centres >= edge) & (centres <= final)
    outside = np.flatnonzero(after & (np.abs(gain_db - final_gain) > band_db))
    if outside.size and centres[outside[-1]] >= final - max(hold, final_span):
        raise SettleError(f"gain does not settle within {band_db:g} dB of "
                          f"{final_gain:.2f} dB for {hold * 1e9:g} ns before "
                          f"{final * 1e9:.3f} ns")
    if outside.size:
        settled_at = centres[outside[-1] + 1]
    else:
        settled_at = centres[np.flatnonzero(after)[0]]
    return Settling(settled_at - edge, final_gain, centres[after], gain_db[after])


# COMMAND LINE
def locate(name):
    """A relative path that is missing here is looked for in $SIGNOFF_DIR,
    where a signoff run leaves what its deck wrote."""
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and not path.exists() and run_dir:
        return Path(run_dir) / path
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.settle",
        description="Settling of the tone gain after a mode edge, from an ngspice "
                    "wrdata file with columns time, input and output (differential).")
    parser.add_argument("file")
    parser.add_argument("--edge-ns", type=float, required=True,
                        help="time of the clock edge that samples the request")
    parser.add_argument("--settle-name", help="figure for the settling time in ns, "
                        "for example wake_to_tx_ns")
    parser.add_argument("--gain-name", help="figure for the settled gain in dB, "
                        "for example tx_gain_db")
    parser.add_argument("--freq-ghz", type=float, default=FREQUENCY / 1e9)
    parser.add_argument("--final-ns", type=float, default=FINAL_DELAY * 1e9,
                        help="final gain this long after the edge")
    parser.add_argument("--final-span-ns", type=float, default=FINAL_SPAN * 1e9,
                        help="span that the final gain is averaged over")
    parser.add_argument("--hold-ns", type=float, default=HOLD * 1e9,
                        help="least in-band stretch before the final gain")
    parser.add_argument("--band-db", type=float, default=BAND_DB)
    parser.add_argument("--window-cycles", type=int, default=1)
    args = parser.parse_args(argv)
    if not (args.settle_name or args.gain_name):
        parser.error("give --settle-name, --gain-name or both")

    try:
        time, vin, vout = read_wrdata(locate(args.file))
        result = settle(time, vin, vout, args.edge_ns * 1e-9,
                        frequency=args.freq_ghz * 1e9,
                        final_delay=args.final_ns * 1e-9,
                        final_span=args.final_span_ns * 1e-9,
                        hold=args.hold_ns * 1e-9,
                        band_db=args.band_db,
                        window_cycles=args.window_cycles)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    if args.settle_name:
        print(f"{args.settle_name} = {result.settle_time * 1e9:.4f}")
    if args.gain_name:
        print(f"{args.gain_name} = {result.final_gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
