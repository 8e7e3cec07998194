import argparse
import sys

from meas.settle import FINAL_DELAY, SettleError, locate, read_wrdata, settle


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
        wake = measure(edges, locate(args.tx), "wake_edge_s", delays)
        change = measure(edges, locate(args.rx), "change_edge_s", delays)
    except SettleError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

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
