#!/usr/bin/env python3
"""Decoder through the OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "flow" / "decoder" / "config.mk"
DEFAULT_WORK = ROOT / "build" / "flow" / "decoder"

# Flow layout under the working folder
PLATFORM = "sky130hd"
DESIGN = "decoder"
VARIANT = "base"
MOST_CORES = 2

# Reports that the figures come from
FIGURES_REPORT = "6_decoder_figures.rpt"
DRC_REPORT = "5_route_drc.rpt"
FINAL_LOG = "6_report.log"

# Stage names that the flow prints as it starts each step
STAGE_LINE = re.compile(r"^Running \S+\.tcl, stage (\S+)")

# Lines of the figures report
CORNER_LINE = re.compile(r"^corner (\w+) (setup_slack_ns|hold_slack_ns) (\S+)$")
ANTENNA_LINE = re.compile(r"^antenna_nets (\S+)$")

# Lines of a detailed routing violation
DRC_START = "violation type:"
DRC_DETAIL = ("srcs:", "comment:", "bbox =", "bbox=")

# Warnings of names that the parasitics reader could not match
UNMATCHED_PARASITICS = re.compile(r"\[WARNING STA-16(48|50)\]")


class FlowError(Exception):
    """A flow run or a report that gives no figure."""


def say(text):
    """Report progress."""
    print(f"flow: {text}", flush=True)


# Working folder

def working_folder(environment):
    """Pick the working folder: signoff's, else build/flow/decoder."""
    folder = environment.get("SIGNOFF_DIR") or str(DEFAULT_WORK)
    work = Path(folder).resolve()
    flow_home = environment.get("FLOW_HOME")
    if flow_home and is_within(work, Path(flow_home).resolve()):
        raise FlowError(f"the working folder {work} lies inside FLOW_HOME")
    if is_within(work, ROOT) and not is_within(work, ROOT / "build"):
        raise FlowError(f"the working folder {work} lies in the repository's tracked tree")
    return work


def is_within(path, folder):
    """Tell whether path is folder or lies under it."""
    return path == folder or folder in path.parents


def core_count():
    """Use the cores that nproc gives, at most two."""
    try:
        available = len(os.sched_getaffinity(0))
    except AttributeError:
        available = os.cpu_count() or 1
    return max(1, min(available, MOST_CORES))


# Flow

def run_flow(work, environment):
    """Run the stock flow to the routed and reported block; return the log's path."""
    flow_home = environment.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # Clear the last run, so that no old report is read as new
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={core_count()}", "finish"]
    say(f"running the flow in {work} on {core_count()} cores, log in {log_path}")
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=environment)
        for line in process.stdout:
            log.write(line)
            match = STAGE_LINE.match(line)
            if match:
                say(f"step {match.group(1)} after {time.monotonic() - start:.0f} s")
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow failed with exit {status} (see {log_path})")
    say(f"flow finished after {time.monotonic() - start:.0f} s")
    return log_path


# Reports

def read_report(path):
    """Read one report, which must exist."""
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def parse_number(text, what):
    """Read a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite")
    return value


def parse_figures(text, corners=("slow", "fast")):
    """Worst setup and hold slack over the corners, and the antenna count."""
    slacks = {}
    antenna = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        corner_match = CORNER_LINE.match(line)
        antenna_match = ANTENNA_LINE.match(line)
        if corner_match:
            corner, name, value = corner_match.groups()
            if (corner, name) in slacks:
                raise FlowError(f"figures line {number}: {name} of {corner} given twice")
            slacks[(corner, name)] = parse_number(value, f"figures line {number}")
        elif antenna_match:
            if antenna is not None:
                raise FlowError(f"figures line {number}: antenna count given twice")
            antenna = parse_number(antenna_match.group(1), f"figures line {number}")
            if antenna < 0 or antenna != int(antenna):
                raise FlowError(f"figures line {number}: antenna count {antenna} is not a count")
        else:
            raise FlowError(f"figures line {number} does not parse: {line!r}")
    # Every corner must give both slacks
    for corner in corners:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if (corner, name) not in slacks:
                raise FlowError(f"figures: no {name} for corner {corner}")
    extra = sorted({corner for corner, _ in slacks} - set(corners))
    if extra:
        raise FlowError(f"figures: unexpected corners {', '.join(extra)}")
    if antenna is None:
        raise FlowError("figures: no antenna count")
    setup = min(slacks[(corner, "setup_slack_ns")] for corner in corners)
    hold = min(slacks[(corner, "hold_slack_ns")] for corner in corners)
    return setup, hold, int(antenna)


def count_drc(text):
    """Count the violations in the detailed router's report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith(DRC_START):
            count += 1
        elif count == 0 or not line.startswith(DRC_DETAIL):
            raise FlowError(f"routing report line {number} does not parse: {line!r}")
    return count


def check_parasitics(text):
    """Fail when the final timing lost a net's wires."""
    unmatched = [line for line in text.splitlines() if UNMATCHED_PARASITICS.search(line)]
    if unmatched:
        raise FlowError(f"the final timing matched {len(unmatched)} parasitic entries to "
                        f"no net or pin, first: {unmatched[0].strip()}")


def read_figures(work):
    """Read setup slack, hold slack and violations from a finished run."""
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    check_parasitics(read_report(logs / FINAL_LOG))
    setup, hold, antenna = parse_figures(read_report(reports / FIGURES_REPORT))
    drc = count_drc(read_report(reports / DRC_REPORT))
    say(f"routing violations {drc}, antenna nets {antenna}")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antenna}


def main(environment=None):
    environment = dict(os.environ if environment is None else environment)
    start = time.monotonic()
    try:
        work = working_folder(environment)
        run_flow(work, environment)
        figures = read_figures(work)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        return 1
    say(f"done after {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
