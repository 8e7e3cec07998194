from pathlib import Path

COMMAND = "signoff sim signoff/rostrx.toml {bench} --corner {corner} --samples 0 -j 1"
EXTRACTED = "* The cells of bench {bench}\n* rostrx_core, extracted by Magic\n.subckt rostrx_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* rostrx_core\n.subckt rostrx_core a b\n.ends\n"


def make_run(runs, bench, corner, extracted=True):
    """An empty kept run as tools/keep_runs.sh leaves it, without its records."""
    folder = Path(runs) / f"{bench}.{corner}"
    folder.mkdir(parents=True)
    (folder / "command").write_text(COMMAND.format(bench=bench, corner=corner) + "\n")
    cells = EXTRACTED if extracted else SCHEMATIC
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder
