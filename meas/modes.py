import argparse
import sys

from meas.settle import SettleError, locate, read_wrdata, settle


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


def measure(edges, wave, edge_name):
    if edge_name not in edges:
        raise SettleError(f"no {edge_name} in the edge file")
    time, vin, vout = read_wrdata(wave)
    return settle(time, vin, vout, edges[edge_name])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.modes",
        description="Wake and mode-change settling of the whole circuit, from the "
                    "modes deck's edge file and its TX and RX tone records.")
    parser.add_argument("--edges", default="edges.txt")
    parser.add_argument("--tx", default="tx.txt")
    parser.add_argument("--rx", default="rx.txt")
    args = parser.parse_args(argv)

    try:
        edges = read_edges(locate(args.edges))
        wake = measure(edges, locate(args.tx), "wake_edge_s")
        change = measure(edges, locate(args.rx), "change_edge_s")
    except SettleError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    print(f"wake_to_tx_ns = {wake.settle_time * 1e9:.4f}")
    print(f"tx_gain_db = {wake.final_gain_db:.4f}")
    print(f"tx_to_rx_ns = {change.settle_time * 1e9:.4f}")
    print(f"rx_gain_db = {change.final_gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
