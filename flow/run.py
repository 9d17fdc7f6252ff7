#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, with figures printed as signoff reads them."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations",
               "max_fanout_violations", "timing_check_problems", "antenna_violations")


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or can't be read."""


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def route_violations(reports, logs):
    """Markers of the detailed router's last pass, which must agree with its own count."""
    drc = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not drc.is_file() or not log.is_file():
        raise FlowError("the detailed router left no report or log")
    markers = sum(1 for line in drc.read_text().splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != markers:
        raise FlowError(f"{drc} lists {markers} violations where the router counted {counts[-1]}")
    return markers


def drc_violations(report):
    """Items of a KLayout report database."""
    if not report.is_file():
        raise FlowError(f"KLayout left no report {report}")
    text = report.read_text()
    if "<report-database>" not in text:
        raise FlowError(f"{report} is no report database")
    return text.count("<item>")


def sta_figures(log):
    figures = {}
    for line in log.splitlines():
        if line.startswith("figure "):
            parts = line.split()
            if len(parts) != 3:
                raise FlowError(f"unparsed figure line: {line}")
            figures[parts[1]] = float(parts[2])
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    platform = pathlib.Path(flow_home) / "platforms" / PLATFORM
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    start = time.time()

    try:
        # Start from an empty work folder, so no earlier result is read
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)

        # Take the RTL to a routed and filled layout
        print(f"flow: running the stock flow in {WORK}", flush=True)
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
             "NUM_CORES=2", "finish"], WORK / "flow.log", env)

        # Check the layout against the kit's minimal deck
        # The density rules are left out because they hold for the filled chip, not for one block.
        print("flow: KLayout DRC", flush=True)
        drc_report = reports / "6_drc.lyrdb"
        run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
             "-rd", f"report_file={drc_report}", "-rd", "densityRules=false",
             "-r", str(platform / "drc" / "sg13g2_minimal.lydrc")], WORK / "drc.log", env)

        # Time the routed design at each corner on its own
        violations = route_violations(reports, logs) + drc_violations(drc_report)
        setup, hold = [], []
        for corner, liberty in CORNERS.items():
            print(f"flow: timing at the {corner} corner", flush=True)
            sta_env = dict(env, LIBERTY=str(platform / "lib" / liberty), ODB=str(results / "6_final.odb"),
                           SDC=str(FLOW / "sequencer.sdc"), SPEF=str(results / "6_final.spef"))
            log = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                      WORK / f"sta_{corner}.log", sta_env)
            figures = sta_figures(log)
            if figures["timing_check_problems"]:
                raise FlowError(f"the constraints leave paths untimed at the {corner} corner")
            setup.append(figures["setup_slack_ns"])
            hold.append(figures["hold_slack_ns"])
            violations += int(figures["max_slew_violations"] + figures["max_capacitance_violations"]
                              + figures["max_fanout_violations"])
            if corner == "slow":
                violations += int(figures["antenna_violations"])
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.time() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU", flush=True)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
