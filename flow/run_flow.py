#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py   Stock OpenROAD flow on the sequencer
# ------------------------------------------------------------------------------

# The flow's own 'make lvs' is left out: as installed, KLayout stops reading
# the platform's CDL (a pin count mismatch in sky130_fd_sc_hd__macro_sparecell)
# before it compares anything.

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parent.parent
FLOW      = ROOT / "flow"
WORK      = ROOT / "build" / "flow"
CONFIG    = FLOW / "config.mk"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

DESIGN    = "tk_seq"
PLATFORM  = "sky130hd"
CORES     = 2

LIBS      = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB  = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB  = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
SHOWN     = 40


class FlowError(Exception):
    pass


def log_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = WORK / "logs" / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def stage_folder(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-SHOWN:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_env():
    env = dict(os.environ)
    # Yosys's abc hangs with the default temporary folder.
    env["TMPDIR"] = "/tmp"
    if not env.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return env


def run_flow(logs, env):
    # every run starts from the RTL
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(kind), ignore_errors=True)

    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    run(command + ["finish"], logs / "flow.log", env)
    run(command + ["drc"], logs / "drc.log", env)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

# Summed: the detailed router's final DRC report (5_route_drc.rpt, one entry
# a violation), the net violations of the final check_antennas
# (drt_antennas.log) and the platform's KLayout DRC of the final GDS
# (6_drc_count.rpt, from the flow's drc target), with the max slew,
# capacitance and fanout violations that report.tcl finds at both corners.
# The first two reports are empty when clean, so their counts are taken from
# or checked against the last ones in the route's log.

def last_count(log, pattern):
    found = re.findall(pattern, read(log))
    if not found:
        raise FlowError(f"no line '{pattern}' in {log}")
    return int(found[-1])


def route_drc():
    text = read(stage_folder("reports") / "5_route_drc.rpt")
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    logged = last_count(stage_folder("logs") / "5_2_route.log", r"Number of violations = (\d+)")
    if count != logged:
        raise FlowError(f"5_route_drc.rpt holds {count} violations, the route's log {logged}")
    return count


def antenna():
    read(stage_folder("reports") / "drt_antennas.log")
    return last_count(stage_folder("logs") / "5_2_route.log", r"Found (\d+) net violations")


def klayout_drc():
    text = read(stage_folder("reports") / "6_drc_count.rpt").strip()
    if not text.isdigit():
        raise FlowError(f"6_drc_count.rpt holds '{text}', not a count")
    return int(text)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

SLACKS     = ["setup_slow", "hold_slow", "setup_fast", "hold_fast"]
ELECTRICAL = ["max_slew", "max_capacitance", "max_fanout"]


def timing(logs, env):
    pdk = pathlib.Path(env["PDK_ROOT"]) / LIBS
    env = dict(env, TK_RESULTS=str(stage_folder("results")),
               TK_SDC=str(FLOW / "tk_seq.sdc"),
               TK_SLOW_LIB=str(pdk / SLOW_LIB), TK_FAST_LIB=str(pdk / FAST_LIB),
               TK_TIMING_LOG=str(logs / "timing.rpt"))
    for name in ("6_final.odb", "6_final.spef"):
        result = stage_folder("results") / name
        if not result.is_file():
            raise FlowError(f"missing result {result}")

    log = logs / "timing.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "report.tcl")], log, env)

    text = log.read_text(errors="replace")
    figures = {}
    for name in SLACKS + ELECTRICAL:
        found = re.findall(rf"^figure {name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no figure {name} in {log}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name} = {found[0]} in {log} is not a number")
        # OpenSTA gives a huge slack where no path was timed
        if not abs(figures[name]) < 1e3:
            raise FlowError(f"{name} = {found[0]} in {log}: nothing was timed")
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    logs = log_folder()
    env = flow_env()

    run_flow(logs, env)
    drc = route_drc()
    antennas = antenna()
    layout_drc = klayout_drc()
    figures = timing(logs, env)

    slack = min(figures[name] for name in SLACKS)
    print(f"route_drc = {drc}")
    print(f"antenna = {antennas}")
    print(f"klayout_drc = {layout_drc}")
    for name in SLACKS:
        print(f"{name}_ns = {figures[name]:.4f}")
    for name in ELECTRICAL:
        print(f"{name}_violations = {int(figures[name])}")
    electrical = sum(int(figures[name]) for name in ELECTRICAL)
    print(f"violations = {drc + antennas + layout_drc + electrical}")
    print(f"worst_slack_ns = {slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"run_flow: {error}")
