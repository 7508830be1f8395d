"""The sinc3 decimator through the stock OpenROAD flow, with its timing and routing figures."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
RUN = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
NUM_CORES = 2
RESULTS = "ihp-sg13g2/sinc3/base"


class ReportError(Exception):
    pass


def corner_sections(text):
    """{(corner, check): section text} of the corner slack report."""
    header = re.compile(r"^corner (\S+) (setup|hold) report_checks -path_delay (?:max|min)\s*$", re.M)
    marks = list(header.finditer(text))
    sections = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        key = (mark.group(1), mark.group(2))
        if key in sections:
            raise ReportError(f"corner {key[0]} {key[1]} is reported twice")
        end = following.start() if following else len(text)
        sections[key] = text[mark.end():end]
    return sections


def section_slack(body):
    """Worst slack over the path groups of one section, in ns."""
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.M)
    if not slacks:
        raise ReportError("a section reports no slack")
    try:
        return min(float(value) for value in slacks)
    except ValueError as error:
        raise ReportError(f"unreadable slack: {error}") from None


def worst_slacks(text, corners=CORNERS):
    """(setup, hold) slack in ns, the worse of the corners for each."""
    sections = corner_sections(text)
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            if (corner, check) not in sections:
                raise ReportError(f"no {check} paths for corner {corner}")
            try:
                values.append(section_slack(sections[(corner, check)]))
            except ReportError as error:
                raise ReportError(f"corner {corner} {check}: {error}") from None
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def route_violations(drc_report, route_log):
    """Router markers left after the last iteration plus nets that break the antenna rule.

    The router leaves its marker file empty when it is clean, so we count the markers and
    check the count against the last iteration in the log, which must be there.
    """
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    iterations = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not iterations:
        raise ReportError("the route log has no iteration count")
    if int(iterations[-1]) != markers:
        raise ReportError(f"the router's report has {markers} markers and its log {iterations[-1]}")
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise ReportError("the route log does not reach the end of detailed routing")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antenna:
        raise ReportError("the route log has no antenna check")
    return markers + int(antenna[-1])


def die_size(def_text):
    """(width, height) in um from the DEF's DIEAREA."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", def_text, re.M)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", def_text, re.M)
    if not units or not area:
        raise ReportError("the final DEF has no die area")
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    scale = int(units.group(1))
    return (x1 - x0) / scale, (y1 - y0) / scale


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(run):
    """setup and hold slack, route violations and die size from a finished run folder."""
    reports = run / "reports" / RESULTS
    setup, hold = worst_slacks(read(reports / "6_corner_slack.rpt"))
    violations = route_violations(read(reports / "5_route_drc.rpt"),
                                  read(run / "logs" / RESULTS / "5_2_route.log"))
    die = die_size(read(run / "results" / RESULTS / "6_final.def"))
    return setup, hold, violations, die


def run_flow(rtl, run):
    if "FLOW_HOME" not in os.environ:
        raise ReportError("FLOW_HOME is not set")
    if not rtl.is_file():
        raise ReportError(f"missing {rtl}")
    # Stale reports must never be read, so we empty the folder, but only one of the flow's
    if run.is_dir() and any(run.iterdir()) and not (run / "flow.log").is_file():
        raise ReportError(f"{run} holds no flow.log, so it is not emptied")
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long, so we pin TMPDIR to /tmp
    env = dict(os.environ, VERILOG_FILES=str(rtl), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={NUM_CORES}", "finish"]
    with open(run / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (run / "flow.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow stopped with status {status}; its log is {run / 'flow.log'}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sinc3.sv")
    parser.add_argument("--run", type=Path, default=RUN, help="run folder, emptied first")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of the last run without running the flow")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not args.reports_only:
            run_flow(args.rtl.resolve(), args.run.resolve())
        setup, hold, violations, (width, height) = figures(args.run)
    except ReportError as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"die {width:.2f} x {height:.2f} um, NUM_CORES {NUM_CORES}")
    if not args.reports_only:
        print(f"flow time {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-min, "
              f"{(time.monotonic() - start) / 60:.1f} min wall")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
