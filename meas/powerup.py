import argparse
import sys

from meas.modes import read_edges
from meas.settle import SettleError, locate, read_wrdata, settle


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.powerup",
        description="TX gain settling after the reset release of a power-up run, from "
                    "the deck's edge file and its TX tone record.")
    parser.add_argument("--edges", default="edges.txt")
    parser.add_argument("--tx", default="tx.txt")
    parser.add_argument("--final-ns", type=float, required=True,
                        help="final gain this long after the reset release")
    args = parser.parse_args(argv)

    try:
        edges = read_edges(locate(args.edges))
        if "release_s" not in edges:
            raise SettleError("no release_s in the edge file")
        time, vin, vout = read_wrdata(locate(args.tx))
        result = settle(time, vin, vout, edges["release_s"], final_delay=args.final_ns * 1e-9)
    except SettleError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    print(f"release_to_gain_ns = {result.settle_time * 1e9:.4f}")
    print(f"tx_gain_db = {result.final_gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
