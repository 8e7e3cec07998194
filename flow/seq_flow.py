#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
SDC = FLOW_DIR / "rostrx_seq.sdc"
CONFIG = ROOT / "signoff" / "rostrx.toml"
GATES = ROOT / "cells" / "rostrx_seq_gates.sp"
BENCH = "flow"
DESIGN = "rostrx_seq"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = (0.95, 1.05)

# The kit OR that holds the clock in power-down, kept by name through synthesis
CLOCK_HOLD_PIN = "clock_hold/B"

# Time kept back from the flow for the two timing sessions
SESSION_RESERVE_S = 60


class FlowError(Exception):
    pass


# ROUTE REPORTS
def count_route_drc(text):
    """Violations in a detailed router DRC report (one block each)."""
    count = 0
    open_block = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.strip()
        if not words:
            continue
        if words.startswith("violation type:"):
            if open_block:
                raise FlowError(f"route DRC report line {number}: violation without a bbox")
            count += 1
            open_block = True
        elif words.startswith(("srcs:", "comment:")) and open_block:
            continue
        elif re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", words) and open_block:
            open_block = False
        else:
            raise FlowError(f"route DRC report line {number} not understood: {words[:80]}")
    if open_block:
        raise FlowError("route DRC report ends inside a violation")
    return count


def route_metrics(data):
    """DRC errors and antenna violations from the detailed route metrics."""
    keys = {
        "drc": "detailedroute__route__drc_errors",
        "antenna_nets": "detailedroute__antenna__violating__nets",
        "antenna_pins": "detailedroute__antenna__violating__pins",
    }
    found = {}
    for name, key in keys.items():
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: {key} is missing or not a count ({value!r})")
        found[name] = value
    if found["antenna_nets"] > found["antenna_pins"] or \
            (found["antenna_nets"] == 0) != (found["antenna_pins"] == 0):
        raise FlowError(f"route metrics: {found['antenna_nets']} antenna nets disagree with "
                        f"{found['antenna_pins']} pins")
    return found


def load_route_metrics(text):
    # The router checks antennas again after each repair and the metrics file
    # then repeats the antenna keys. The last one is the final check, and
    # json keeps the last.
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    if not isinstance(data, dict):
        raise FlowError("route metrics are not a JSON object")
    return data


def violations(report_text, metrics_data):
    drc = count_route_drc(report_text)
    metrics = route_metrics(metrics_data)
    if drc != metrics["drc"]:
        raise FlowError(f"route DRC report has {drc} violations, route metrics {metrics['drc']}")
    return drc + metrics["antenna_pins"]


# TIMING SESSIONS
WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
GATING_SLACK = re.compile(r"^clock gating slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
CELL_LINE = re.compile(r"^cell (\S+)$")


def parse_session(text):
    """Worst setup (max) and hold (min) slack, the clock gating check's two
    slacks and the instance masters."""
    slack = {}
    gating = {"max": [], "min": []}
    unannotated = {}
    cells = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("[ERROR", "Error", "ERROR")):
            raise FlowError(f"timing session: {line[:120]}")
        if line.startswith("worst slack"):
            match = WORST_SLACK.match(line)
            if match is None:
                raise FlowError(f"timing session: unparsed slack line '{line[:80]}'")
            if match[1] in slack:
                raise FlowError(f"timing session: two worst slack {match[1]} lines")
            value = float(match[2])
            if not math.isfinite(value):
                raise FlowError(f"timing session: worst slack {match[1]} is {match[2]}")
            slack[match[1]] = value
            continue
        if line.startswith("clock gating slack"):
            match = GATING_SLACK.match(line)
            if match is None:
                raise FlowError(f"timing session: unparsed gating line '{line[:80]}'")
            gating[match[1]].append(float(match[2]))
            continue
        match = UNANNOTATED.match(line)
        if match:
            unannotated[match[2]] = int(match[1])
            continue
        match = CELL_LINE.match(line)
        if match:
            cells.append(match[1])
    for side in ("max", "min"):
        if side not in slack:
            raise FlowError(f"timing session: no worst slack {side} line")
    for kind in ("unannotated", "partially unannotated"):
        if unannotated.get(kind) != 0:
            raise FlowError(f"timing session: {unannotated.get(kind, 'no count of')} "
                            f"{kind} drivers after reading the SPEF")

    # The worst slacks cover the gating check, so it can be no lower.
    for side in ("max", "min"):
        if len(gating[side]) != 1:
            raise FlowError(f"timing session: {len(gating[side])} clock gating checks {side} "
                            f"on {CLOCK_HOLD_PIN}, expected one")
        if not math.isfinite(gating[side][0]) or gating[side][0] < slack[side]:
            raise FlowError(f"timing session: clock gating slack {side} {gating[side][0]} is "
                            f"not within the worst slack {side} {slack[side]}")
    return {"setup": slack["max"], "hold": slack["min"],
            "gating_setup": gating["max"][0], "gating_hold": gating["min"][0],
            "worst": min(slack["max"], slack["min"]), "cells": cells}


def gating_checks(text):
    """The SDC's clock gating check lines, which the flow's written SDC drops."""
    lines = [line.strip() for line in text.splitlines()
             if line.strip().startswith("set_clock_gating_check")]
    if not lines:
        raise FlowError(f"{SDC.name} sets no clock gating check on the clock hold OR")
    return lines


def session_script(liberty, results, masters, gating):
    odb, sdc, spef = (results / f"6_final.{kind}" for kind in ("odb", "sdc", "spef"))
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_db {{{odb}}}",
        f"read_sdc {{{sdc}}}",
        *gating,
        f"read_spef {{{spef}}}",
        "report_parasitic_annotation",
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {DERATE[0]}",
        f"set_timing_derate -late {DERATE[1]}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "foreach side {max min} {",
        f"  foreach end [find_timing_paths -path_delay $side -to [get_pins {CLOCK_HOLD_PIN}]] {{",
        '    if {[$end is_gated_clock]} { puts "clock gating slack $side '
        '[sta::format_time [$end slack] 4]" }',
        "  }",
        "}",
    ]
    if masters:
        lines.append('foreach inst [[ord::get_db_block] getInsts] '
                     '{ puts "cell [[$inst getMaster] getName]" }')
    return "\n".join(lines) + "\n"


# REGISTER COUNTS
def liberty_flops(text):
    """Names of the cells in a Liberty file that hold an ff group."""
    flops = set()
    cell = None
    for line in text.splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if match:
            cell = match[1]
        elif cell and re.match(r"\s*ff\s*\(", line):
            flops.add(cell)
    if not flops:
        raise FlowError("no flip-flop cells found in the Liberty file")
    return flops


def spice_registers(text, flops):
    """Flip-flop instances in a SPICE netlist of kit cells."""
    logical = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            logical.append(line.strip())
    subcircuits = 0
    count = 0
    for line in logical:
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            count += model in flops
    if subcircuits != 1:
        raise FlowError(f"gate netlist holds {subcircuits} subcircuits, expected one")
    return count


def routed_registers(cells, flops):
    if not cells:
        raise FlowError("timing session listed no instances")
    return sum(cell in flops for cell in cells)


# RUNNING
def bench_minutes():
    with open(CONFIG, "rb") as handle:
        benches = [bench for bench in tomllib.load(handle).get("bench", [])
                   if bench.get("name") == BENCH]
    if len(benches) != 1 or not isinstance(benches[0].get("minutes"), (int, float)):
        raise FlowError(f"{CONFIG.name} must hold one bench '{BENCH}' with minutes")
    return benches[0]["minutes"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} not found on PATH")
    return path


def run(command, log_path, deadline, what, env=None):
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"{what}: no time left")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT,
                                   env=env, start_new_session=True)
        try:
            status = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{what} timed out, see {log_path}")
    if status != 0:
        raise FlowError(f"{what} exited with status {status}, see {log_path}")
    return log_path.read_text(errors="replace")


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base).resolve() / "flow" if base else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    started = time.monotonic()
    try:
        deadline = started + bench_minutes() * 60 - 10
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
        platform = flow_home / "platforms" / PLATFORM
        work = work_folder()

        # Flow
        env = {key: value for key, value in os.environ.items()
               if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        run([tool("make"), "-f", str(flow_home / "Makefile"),
             f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"],
            work / "make.log", deadline - SESSION_RESERVE_S, "flow", env)
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # Routing
        metrics = load_route_metrics(read(logs / "5_2_route.json"))
        found_violations = violations(read(reports / "5_route_drc.rpt"), metrics)

        # Corners
        for kind in ("odb", "sdc", "spef"):
            if not (results / f"6_final.{kind}").is_file():
                raise FlowError(f"missing {results / f'6_final.{kind}'}")
        openroad = tool("openroad")
        gating = gating_checks(read(SDC))
        slack = {}
        for corner, name in LIBERTY.items():
            liberty = platform / "lib" / name
            if not liberty.is_file():
                raise FlowError(f"missing {liberty}")
            script = work / f"timing_{corner}.tcl"
            script.write_text(session_script(liberty, results, corner == "slow", gating))
            slack[corner] = parse_session(run(
                [openroad, "-no_init", "-no_splash", "-exit", str(script)],
                work / f"timing_{corner}.log", deadline, f"{corner} timing session"))

        # Registers
        flops = liberty_flops(read(platform / "lib" / LIBERTY["slow"]))
        routed = routed_registers(slack["slow"]["cells"], flops)
        netlist = spice_registers(read(GATES), flops)
    except (FlowError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow bench: {time.monotonic() - started:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU in the flow and timing sessions")
    for corner in LIBERTY:
        print(f"{corner} corner: setup {slack[corner]['setup']:.4f} ns, "
              f"hold {slack[corner]['hold']:.4f} ns, "
              f"clock gating setup {slack[corner]['gating_setup']:.4f} ns, "
              f"hold {slack[corner]['gating_hold']:.4f} ns")
    print(f"violations = {found_violations}")
    for corner in LIBERTY:
        print(f"{corner}_slack_ns = {slack[corner]['worst']:.4f}")
    print(f"routed_registers = {routed}")
    print(f"netlist_registers = {netlist}")
    if routed != netlist:
        print(f"flow bench error: the routed sequencer has {routed} registers and the gate "
              f"netlist {netlist}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
