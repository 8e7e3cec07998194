import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_columns(path, needed):
    """Named columns of an ngspice wrdata file with its wr_vecnames header line.

    Every name in needed must head a column, the rows must match the header and
    every value must be a finite number. The first column must increase.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    if any(name not in names for name in needed):
        raise MeasurementError(f"{path}: header must name {', '.join(needed)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]
                         if line.strip()], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: rows do not match the header")
    if data.shape[0] > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {names[0]} is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def run(program, description, figures, argv=None):
    """Command line of a bench's post script: figures(folder) printed as 'name = value'."""
    parser = argparse.ArgumentParser(prog=f"python3 -m meas.{program}", description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print(f"{program}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(Path(args.folder))
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
