import argparse
import sys

from meas.settle import BAND_DB, FINAL_DELAY, SettleError, locate, read_wrdata, settle

PERIOD = 2e-9           # the bench clock
CLOCK_TO_PIN = 1e-9     # a control follows its edge within this at every corner
LOW_V = 0.2             # a control below this is low
HIGH_V = 0.6            # and above this high, at a vdd of 1.14 V or more


def read_edges(path):
    """{name: seconds} from lines 'name value' that the modes deck echoes."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error.strerror}") from None
    edges = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            edges[name] = float(value)
        except ValueError:
            raise SettleError(f"{path}:{number}: expected 'name seconds', got {line.strip()!r}") from None
    return edges


def check_windows(edges, final_delay):
    """Each control moved on the edge it is meant to, and each measuring
    window lies in its mode: nothing rose during the wake count, TX held
    until the final TX gain was read, and RX held to the end."""
    names = ("pd_edge_s", "wake_edge_s", "change_edge_s", "bias_on_rise_s",
             "tx_bias_rise_s", "tx_on_rise_s", "tx_on_fall_s", "tx_bias_fall_s",
             "rx_bias_rise_s", "rx_on_rise_s", "count_line_max_v", "count_bias_max_v",
             "rx_bias_late_min_v", "rx_on_late_min_v")
    missing = [name for name in names if name not in edges]
    if missing:
        raise SettleError(f"no {', '.join(missing)} in the edge file")
    pd, wake, change = edges["pd_edge_s"], edges["wake_edge_s"], edges["change_edge_s"]
    if not pd < wake < change:
        raise SettleError("the pd, wake and change edges are out of order")
    expected = (("bias_on_rise_s", pd), ("tx_bias_rise_s", wake),
                ("tx_on_rise_s", wake + PERIOD), ("tx_on_fall_s", change),
                ("tx_bias_fall_s", change), ("rx_bias_rise_s", change + PERIOD),
                ("rx_on_rise_s", change + 2 * PERIOD))
    for name, edge in expected:
        if not edge < edges[name] < edge + CLOCK_TO_PIN:
            raise SettleError(f"{name[:-2]} at {edges[name] * 1e9:.3f} ns does not follow "
                              f"the edge at {edge * 1e9:.3f} ns")
    if max(edges["count_line_max_v"], edges["count_bias_max_v"]) > LOW_V:
        raise SettleError("a reference or a line rose before the wake edge")
    if min(edges["rx_bias_late_min_v"], edges["rx_on_late_min_v"]) < HIGH_V:
        raise SettleError("RX did not hold to the end of the run")
    if wake + final_delay > edges["tx_on_fall_s"]:
        raise SettleError("the final TX gain is read after TX ends")


def out_of_band_at_edge(result, what):
    """The gain must start outside the band, or the settling time means nothing."""
    if result.gain_db[0] > result.final_gain_db - BAND_DB:
        raise SettleError(f"{what} gain is already within {BAND_DB:g} dB at its edge")


def measure(edges, wave, edge_name, final_delays):
    """One settling result for each final delay, from one record."""
    if edge_name not in edges:
        raise SettleError(f"no {edge_name} in the edge file")
    time, vin, vout = read_wrdata(wave)
    return [settle(time, vin, vout, edges[edge_name], final_delay=delay)
            for delay in final_delays]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.modes",
        description="Wake and mode-change settling of the whole circuit, from the "
                    "modes deck's edge file and its TX and RX tone records.")
    parser.add_argument("--edges", default="edges.txt")
    parser.add_argument("--tx", default="tx.txt")
    parser.add_argument("--rx", default="rx.txt")
    parser.add_argument("--final-ns", type=float, default=FINAL_DELAY * 1e9,
                        help="final gain this long after each edge")
    parser.add_argument("--long-ns", type=float,
                        help="also read the final gain this long after each edge, "
                             "and print each figure there and its change")
    args = parser.parse_args(argv)
    delays = [args.final_ns * 1e-9]
    if args.long_ns is not None:
        if args.long_ns <= args.final_ns:
            parser.error("--long-ns must be longer than --final-ns")
        delays.append(args.long_ns * 1e-9)

    try:
        edges = read_edges(locate(args.edges))
        check_windows(edges, max(delays))
        wake = measure(edges, locate(args.tx), "wake_edge_s", delays)
        change = measure(edges, locate(args.rx), "change_edge_s", delays)
        out_of_band_at_edge(wake[0], "TX")
        out_of_band_at_edge(change[0], "RX")
    except SettleError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    # The count holds the lines down from the edge that samples pd low to
    # the wake edge, so the gain is out of band over that span too.
    pd_wake = edges["wake_edge_s"] - edges["pd_edge_s"] + wake[0].settle_time
    print(f"pd_wake_ns = {pd_wake * 1e9:.4f}")
    print(f"wake_to_tx_ns = {wake[0].settle_time * 1e9:.4f}")
    print(f"tx_gain_db = {wake[0].final_gain_db:.4f}")
    print(f"tx_to_rx_ns = {change[0].settle_time * 1e9:.4f}")
    print(f"rx_gain_db = {change[0].final_gain_db:.4f}")
    if args.long_ns is not None:
        for name, short, long in (("wake_to_tx", wake[0], wake[1]),
                                  ("tx_to_rx", change[0], change[1])):
            print(f"{name}_long_ns = {long.settle_time * 1e9:.4f}")
            print(f"{name}_change_ns = {(long.settle_time - short.settle_time) * 1e9:.4f}")
        for name, short, long in (("tx_gain", wake[0], wake[1]),
                                  ("rx_gain", change[0], change[1])):
            print(f"{name}_long_db = {long.final_gain_db:.4f}")
            print(f"{name}_change_db = {long.final_gain_db - short.final_gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
