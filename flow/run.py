#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "cal_engine.sdc"
STA = FLOW / "sta.tcl"
POWER = FLOW / "power.tcl"


class FlowError(Exception):
    pass


def make(flow_home, work, targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode}, end of {log}:\n" + "\n".join(tail))


def flow_variables(flow_home, work, names):
    command = ["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"reading the flow's variables failed:\n{result.stdout}{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gave no value for {name}")
    return values


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def metric(path, key):
    try:
        value = json.loads(read_file(path))[key]
    except (json.JSONDecodeError, KeyError):
        raise FlowError(f"{path} holds no metric {key}")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} = {value!r} is not a count")
    return value


def count_file(path):
    text = read_file(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path} holds {text!r}, not a count")
    return int(text)


def number(text, pattern, source):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{source}: expected one line matching '{pattern}', found {len(matches)}")
    return float(matches[0])


def run_openroad(openroad, script, log, **settings):
    for name in ("ODB", "SPEF"):
        read_file(Path(settings[name]))
    with open(log, "w") as stream:
        result = subprocess.run([openroad, "-exit", "-no_init", "-threads", "1", str(script)],
                                env=dict(os.environ, **settings), stdout=stream, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def time_corner(openroad, corner, liberty, results, timing):
    log = timing / f"{corner}.log"
    returncode, text = run_openroad(openroad, STA, log, LIBERTY=liberty, ODB=str(results / "6_final.odb"),
                                    SDC=str(SDC), SPEF=str(results / "6_final.spef"))
    if returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed (exit {returncode}), see {log}")
    unannotated = number(text, r"^unannotated loaded drivers (\d+)$", log)
    if unannotated:
        raise FlowError(f"{int(unannotated)} loaded drivers have no parasitics at the {corner} corner, see {log}")
    number_pattern = r"(-?\d+(?:\.\d+)?)"
    setup = number(text, rf"^worst slack max {number_pattern}$", log)
    hold = number(text, rf"^worst slack min {number_pattern}$", log)
    return setup, hold


def engine_power(openroad, gate, liberty, results, timing):
    log = timing / f"power_{gate}.log"
    returncode, text = run_openroad(openroad, POWER, log, GATE=gate, LIBERTY=liberty,
                                    ODB=str(results / "6_final.odb"), SDC=str(SDC),
                                    SPEF=str(results / "6_final.spef"))
    if returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"power with the gate {gate} failed (exit {returncode}), see {log}")
    rows = re.findall(r"^Total\s.*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"{log}: expected one Total row of the power report, found {len(rows)}")
    fields = rows[0].split()[1:]
    try:
        internal, switching, leakage, total = (float(field) for field in fields[:4])
    except ValueError:
        raise FlowError(f"{log}: cannot read the Total row {rows[0]!r}")
    if len(fields) != 5 or fields[4] != "100.0%" or total <= 0:
        raise FlowError(f"{log}: cannot read the Total row {rows[0]!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"{log}: the Total row {rows[0]!r} does not add up")
    return 1e3 * total


def main():
    parser = argparse.ArgumentParser(
        description="Place and route cal_engine with OpenROAD-flow-scripts, time it and report its power.")
    parser.add_argument("work", nargs="?", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if work is None:
        raise FlowError("give a work folder, or run under signoff with SIGNOFF_DIR set")
    work = work.resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # fresh work folder
    # ORFS skips any stage whose result is newer than its inputs, so the old run is removed first.
    orfs = work / "orfs"
    timing = work / "timing"
    log = work / "flow.log"
    for folder in (orfs, timing):
        shutil.rmtree(folder, ignore_errors=True)
    timing.mkdir(parents=True)
    log.unlink(missing_ok=True)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES",
             "NUM_CORES", "OPENROAD_EXE"]
    variables = flow_variables(flow_home, orfs, names)
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # synthesis to routed layout, then the flow's DRC
    start = time.monotonic()
    print(f"flow: {orfs} on {variables['NUM_CORES']} cores, log {log}", file=sys.stderr)
    make(flow_home, orfs, ["finish"], log)
    make(flow_home, orfs, ["drc"], log)
    print(f"flow: layout and DRC took {time.monotonic() - start:.0f} s", file=sys.stderr)

    # violations
    # Counted: the detailed router's DRC errors after its last iteration, the nets
    # that its antenna check still flags, and the markers of the platform's KLayout
    # DRC deck on the final GDS.
    read_file(reports / "5_route_drc.rpt")
    read_file(reports / "6_drc.lyrdb")
    route_errors = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna_nets = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    klayout_markers = count_file(reports / "6_drc_count.rpt")

    # timing, one corner per session
    openroad = variables["OPENROAD_EXE"]
    libraries = {}
    for corner in ("slow", "fast", "typical"):
        libraries[corner] = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries[corner].split()) != 1:
            raise FlowError(f"expected one Liberty file for the {corner} corner, got {libraries[corner]}")
    slacks = {corner: time_corner(openroad, corner, libraries[corner], results, timing) for corner in ("slow", "fast")}

    # power after calibration, with the gate held closed and forced open
    power = {gate: engine_power(openroad, gate, libraries["typical"], results, timing) for gate in ("held", "open")}
    print(f"flow: done in {time.monotonic() - start:.0f} s", file=sys.stderr)

    print(f"setup_slack_ns = {slacks['slow'][0]:.4f}")
    print(f"hold_slack_ns = {slacks['fast'][1]:.4f}")
    print(f"violations = {route_errors + antenna_nets + klayout_markers}")
    print(f"setup_slack_fast_ns = {slacks['fast'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slacks['slow'][1]:.4f}")
    print(f"route_drc_errors = {route_errors}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"klayout_drc_markers = {klayout_markers}")
    print(f"engine_power_mw = {power['held']:.4f}")
    print(f"engine_power_ungated_mw = {power['open']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
