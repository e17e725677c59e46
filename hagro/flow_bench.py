import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "hagro_dsm.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
ROUTING_SCRIPT = ROOT / "flow" / "routing.tcl"
RESULTS = Path("results/sky130hd/hagro_dsm/base")
REPORTS = Path("reports/sky130hd/hagro_dsm/base")
LOGS = Path("logs/sky130hd/hagro_dsm/base")
CORNERS = ("slow", "fast")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
DRC_MARKER = re.compile(r"^\s*violation type:", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")
COUNT_LINE = re.compile(r"^(\w+) = (\d+)$")


class FlowError(Exception):
    pass


def route_violations(drc_report, route_log):
    """Detailed-route DRC markers, which must agree with the router's last count."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log has no violation count")
    markers = len(DRC_MARKER.findall(drc_report))
    if markers != int(counts[-1]):
        raise FlowError(f"the DRC report holds {markers} markers, the route log counts {counts[-1]}")
    return markers


def parse_slacks(text):
    """(setup, hold) worst slacks in ns from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = WORST_SLACK.match(line)
        if not match:
            raise FlowError(f"unparsed line in the slack report: {line!r}")
        if match.group(1) in found:
            raise FlowError(f"worst slack {match.group(1)} reported twice")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"max", "min"}:
        raise FlowError(f"slack report lacks {' and '.join(sorted({'max', 'min'} - set(found)))}")
    return found["max"], found["min"]


def parse_counts(text, names):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = COUNT_LINE.match(line)
        if not match or match.group(1) not in names or match.group(1) in found:
            raise FlowError(f"unparsed line in the routing report: {line!r}")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"routing report lacks {', '.join(missing)}")
    return found


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run(command, log, environment):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed ({done.returncode}), see {log}")


def flow_environment():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    environment = dict(os.environ, TMPDIR="/tmp", HAGRO_ROOT=str(ROOT))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def orfs(work, environment, *targets):
    return ["make", "--no-print-directory", "-C", environment["FLOW_HOME"],
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def liberty_files(work, environment):
    """Each corner's Liberty as the flow's configuration gives it."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    done = subprocess.run(orfs(work, environment, "-s", *(f"print-{name}" for name in names)),
                          capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {done.stderr.strip()}")
    files = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            files[name] = value.split()
    for corner, name in zip(CORNERS, names):
        if len(files.get(name, [])) != 1:
            raise FlowError(f"{name} must name exactly one Liberty file")
    return {corner: Path(files[name][0]) for corner, name in zip(CORNERS, names)}


def measure(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = flow_environment()
    work = folder / "orfs"
    libraries = liberty_files(work, environment)

    # FLOW
    run(orfs(work, environment), folder / "flow.log", environment)
    results = work / RESULTS
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    # VIOLATIONS
    drc = route_violations(read_report(work / REPORTS / "5_route_drc.rpt"),
                           read_report(work / LOGS / "5_2_route.log"))
    report = folder / "routing.rpt"
    report.unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROUTING_SCRIPT)],
        folder / "routing.log", dict(environment, ODB=str(odb), REPORT=str(report)))
    counts = parse_counts(read_report(report), ("antenna_nets", "unrouted_nets"))
    figures = {"violations": drc + counts["antenna_nets"] + counts["unrouted_nets"]}

    # SLACKS, ONE CORNER LOADED AT A TIME
    for corner in CORNERS:
        report = folder / f"slack_{corner}.rpt"
        for stale in folder.glob(f"slack_{corner}.rpt*"):
            stale.unlink()
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(SLACK_SCRIPT)],
            folder / f"slack_{corner}.log",
            dict(environment, LIBERTY=str(libraries[corner]), ODB=str(odb), SDC=str(SDC),
                 SPEF=str(spef), REPORT=str(report)))
        unchecked = read_report(Path(f"{report}.setup")).strip()
        if unchecked:
            raise FlowError(f"check_setup at {corner}: {unchecked.splitlines()[0]}")
        setup, hold = parse_slacks(read_report(report))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagro.flow_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("flow_bench: no run folder (set SIGNOFF_DIR or --folder)", file=sys.stderr)
        return 2
    try:
        figures = measure(Path(arguments.folder))
    except (FlowError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures.pop('violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
