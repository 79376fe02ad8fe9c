"""Takes the sequencer through the stock OpenROAD flow and prints its violations and slack."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FigureError(Exception):
    pass


def route_violations(log_text):
    """Violations after the detailed router's last iteration, from its log."""
    if "Complete detail routing" not in log_text:
        raise FigureError("the detailed router did not complete")
    head = log_text.split("Complete detail routing")[0]
    counts = re.findall(r"Number of violations = (\d+)", head)
    if not counts:
        raise FigureError("no violation count in the detailed router's log")
    return int(counts[-1])


def worst_slacks(report_text):
    """Worst setup and hold slack in ns from OpenSTA's report_worst_slack."""
    # check_setup reports unclocked registers and unconstrained endpoints as counts.
    problems = re.findall(r"^Warning: There (?:is|are) \d+ .*$", report_text, re.MULTILINE)
    if problems:
        raise FigureError("timing setup incomplete: " + " ".join(problems))
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report_text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"unreadable worst {kind} slack '{found[0]}'") from None
        if not math.isfinite(value) or abs(value) > 1e20:
            raise FigureError(f"worst {kind} slack is not finite ({found[0]}), so a path is unconstrained")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FigureError(f"{command[0]} failed with exit {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # Under signoff the flow works in the run's own folder, which lies under build/ too.
    default_work = Path(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", default=str(default_work), help="the flow's work folder")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FigureError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FigureError(f"{tool} is not on the path")

    # Fresh work folder
    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Stock flow to the final stage
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={args.cores}", "finish"], work / "make.log")
    print(f"flow took {time.monotonic() - start:.0f} s, logs in {work}", file=sys.stderr)

    # Violations
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FigureError(f"{route_log} is missing")
    violations = route_violations(route_log.read_text())

    # Timing, one corner at a time
    setup, hold = [], []
    for corner, lib in CORNER_LIBS.items():
        env = dict(os.environ,
                   FLOW_LIB=str(Path(flow_home, "platforms", PLATFORM, "lib", lib)),
                   FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(FLOW_DIR / "sequencer.sdc"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")], log, env)
        corner_setup, corner_hold = worst_slacks(log.read_text())
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
