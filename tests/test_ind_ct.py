import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CELL = Path(__file__).resolve().parents[1] / "cells" / "ind_ct.sp"
F0 = 28e9


def run_ngspice(tmp_path, netlist):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "deck.sp"
    deck.write_text(netlist)
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name, real, imag in re.findall(
            r"^(\w+) = ([-+0-9.e]+),\s*([-+0-9.e]+)", result.stdout, re.M):
        values[name] = complex(float(real), float(imag))
    return values


def impedance(tmp_path, instance, drive):
    netlist = f"""impedance of ind_ct
.include {CELL}
{instance}
vtap tap 0 0
{drive}
.control
ac lin 1 {F0} {F0}
let z = v(p) - v(n)
print z
.endc
.end
"""
    values = run_ngspice(tmp_path, netlist)
    assert "z" in values, "ngspice printed no impedance"
    return values["z"]


@pytest.mark.parametrize("half", [150e-12, 400e-12])
def test_differential_q_is_twelve(tmp_path, half):
    z = impedance(tmp_path, f"xtank p n tap ind_ct l={half}",
                  "idrive n p dc 0 ac 1")
    assert z.imag / z.real == pytest.approx(12, rel=0.02)
    inductance = z.imag / (2 * math.pi * F0)
    assert inductance == pytest.approx(2 * half * 1.7, rel=0.01)


@pytest.mark.parametrize("half, lead", [(300e-12, None), (200e-12, 60e-12)])
def test_common_mode_inductance(tmp_path, half, lead):
    # p and n tied together and driven against the tap
    lead_text = "" if lead is None else f" lt={lead}"
    z = impedance(tmp_path, f"xtank p p tap ind_ct l={half}{lead_text}",
                  "idrive 0 p dc 0 ac 1\nrn n 0 1")
    expected = half * (1 - 0.7) / 2 + (30e-12 if lead is None else lead)
    assert z.imag / (2 * math.pi * F0) == pytest.approx(expected, rel=0.01)
