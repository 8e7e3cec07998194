#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rostrx_seq.sv"
BENCH_SOURCE = ROOT / "tests" / "rtl" / "rostrx_seq_tb.sv"
RESET_SOURCE = ROOT / "tests" / "rtl" / "rostrx_seq_reset_tb.sv"
TIMEOUT_S = 300

# The kit's cell models, for the clock hold instance. Icarus elaborates only
# the modules that the sequencer uses from a library file.
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"

BENCH_SUMMARY = re.compile(r"^summary cycles=(\d+) checks=(\d+) failures=(\d+)$")
RESET_SUMMARY = re.compile(r"^summary checks=(\d+) unknowns=(\d+)$")


class BenchError(Exception):
    pass


# LOG PARSING
def _summary(text, pattern, what):
    lines = [line.strip() for line in text.splitlines()]
    if any("watchdog" in line for line in lines):
        raise BenchError(f"{what}: the watchdog ended the run")
    found = [pattern.match(line) for line in lines if line.startswith("summary")]
    if len(found) != 1 or found[0] is None:
        raise BenchError(f"{what}: expected one summary line, found {len(found)} "
                         "(truncated or garbled log)")
    return lines, [int(group) for group in found[0].groups()]


def parse_bench_log(text):
    lines, (cycles, checks, failures) = _summary(text, BENCH_SUMMARY, "sequencer bench")
    if cycles == 0 or checks == 0:
        raise BenchError("sequencer bench: summary reports no cycles or no checks")
    reported = sum(line.startswith("FAIL") for line in lines)
    if reported > failures or (failures > 0 and reported == 0):
        raise BenchError(f"sequencer bench: {reported} FAIL lines disagree with "
                         f"failures={failures}")
    return {"cycles": cycles, "checks": checks, "failures": failures}


def parse_reset_log(text):
    lines, (checks, unknowns) = _summary(text, RESET_SUMMARY, "reset test")
    if checks == 0:
        raise BenchError("reset test: summary reports no checks")
    reported = sum(line.startswith("UNKNOWN") for line in lines)
    if reported > unknowns or (unknowns > 0 and reported == 0):
        raise BenchError(f"reset test: {reported} UNKNOWN lines disagree with "
                         f"unknowns={unknowns}")
    return {"checks": checks, "unknowns": unknowns}


# COMPILE AND RUN
def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def _run(command, what, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {TIMEOUT_S} s")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{what} exited with status {result.returncode}:\n{tail}")
    return result.stdout


def run_bench(source, work, name):
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    image = work / f"{name}.vvp"
    if not KIT_VERILOG.is_file():
        raise BenchError(f"missing {KIT_VERILOG}")
    _run([iverilog, "-g2012", "-Wall", "-o", str(image), "-l", str(KIT_VERILOG), str(RTL), str(source)],
         f"compile of {name}", work / f"{name}.compile.log")
    return _run([vvp, "-n", str(image)], f"run of {name}", work / f"{name}.log")


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) if base else ROOT / "build" / "sequencer"
    work.mkdir(parents=True, exist_ok=True)
    return work


def main():
    try:
        work = work_folder()
        bench = parse_bench_log(run_bench(BENCH_SOURCE, work, "rostrx_seq_tb"))
        reset = parse_reset_log(run_bench(RESET_SOURCE, work, "rostrx_seq_reset_tb"))
    except (BenchError, OSError) as error:
        print(f"sequencer bench error: {error}", file=sys.stderr)
        return 1

    print(f"sequencer bench: {bench['cycles']} cycles, {bench['checks']} checks; "
          f"reset test: {reset['checks']} samples")
    print(f"failures = {bench['failures']}")
    print(f"reset_unknowns = {reset['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
