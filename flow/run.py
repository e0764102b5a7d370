#!/usr/bin/env python3
"""Sensor logic through the stock OpenROAD flow"""
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/wt_digital.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "wt_digital"
VARIANT = "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
FLOW_SECONDS = 900
STA_SECONDS = 120
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Both stand in for the platform's files. The tracks follow the 0.48 um site
# and the 3.78 um row, which is nine 0.42 um pitches, and the routing layers
# are derated by 0.3 in place of 0.05.
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""
FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

STA = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_spef {results}/6_final.spef
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
set report [open {report} w]
puts $report "setup_slack [format %.4f [worst_slack -max]]"
puts $report "hold_slack [format %.4f [worst_slack -min]]"
close $report
"""


class FlowError(Exception):
    pass


def parse_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold)_slack (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        slacks[match[1]] = float(match[2])
    for check in ("setup", "hold"):
        if check not in slacks:
            raise FlowError(f"no {check} slack in the report")
        # OpenSTA gives about 1e30 where no path is constrained
        if abs(slacks[check]) > 1e3:
            raise FlowError(f"{check} slack {slacks[check]} ns: no constrained path")
    return slacks


def count_violations(path):
    if not path.is_file():
        raise FlowError(f"no router DRC report at {path}")
    text = path.read_text()
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = .* on Layer \S+$", text, re.MULTILINE))
    if count != boxes or (count == 0 and text.strip()):
        raise FlowError(f"unreadable router DRC report {path}: {count} violations with {boxes} boxes")
    return count


def route_metric(path):
    try:
        return int(json.loads(path.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no routing violation count in {path}: {error}") from None


def run(command, folder, log, seconds):
    name = Path(command[0]).name
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            # make leaves yosys and openroad running unless their whole group is stopped
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{name} ran past {seconds:.0f} s (log {log})") from None
    if process.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{name} exited with {process.returncode} (log {log}):\n" + "\n".join(tail))


def flow(work):
    make = ["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"FLOW_HOME={FLOW_HOME}"]
    started = time.monotonic()
    for stage in STAGES:
        left = FLOW_SECONDS - (time.monotonic() - started)
        if left <= 0:
            raise FlowError(f"the flow ran past {FLOW_SECONDS} s before {stage}")
        stage_started = time.monotonic()
        run(make + [stage], work, work / f"make_{stage}.log", left)
        print(f"flow: {stage} done in {time.monotonic() - stage_started:.0f} s", flush=True)
    return time.monotonic() - started


def cell_count(work):
    path = work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.json"
    try:
        return json.loads(path.read_text())["finish__design__instance__count__stdcell"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no cell count in {path}: {error}") from None


def timing(work, corner, results):
    liberty = FLOW_HOME / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    report = work / f"slack_{corner}.rpt"
    report.unlink(missing_ok=True)
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA.replace("{liberty}", str(liberty)).replace("{results}", str(results))
                      .replace("{design}", DESIGN).replace("{sdc}", str(SDC)).replace("{report}", str(report)))
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work, work / f"sta_{corner}.log", STA_SECONDS)
    if not report.is_file():
        raise FlowError(f"sta wrote no {report}")
    return parse_slacks(report.read_text())


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from a clean run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "make_tracks.tcl").write_text(TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)

    seconds = flow(work)
    print(f"flow: finished in {seconds:.0f} s with {cell_count(work)} cells", flush=True)

    # Routing violations
    # The router leaves its report empty when it is clean, so its own metric must agree.
    violations = count_violations(work / "reports" / PLATFORM / DESIGN / VARIANT / "5_route_drc.rpt")
    metric = route_metric(work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.json")
    if metric != violations:
        raise FlowError(f"the router's report lists {violations} violations and its metric {metric}")
    print(f"route: {violations} violations", flush=True)

    # Slack at each corner alone
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    slacks = {}
    for corner in LIBERTY:
        slacks[corner] = timing(work, corner, results)
        print(f"sta {corner}: setup {slacks[corner]['setup']:.4f} ns, hold {slacks[corner]['hold']:.4f} ns", flush=True)

    print(f"route_violations = {violations}")
    for corner in LIBERTY:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[corner][check]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
