#!/usr/bin/env python3
"""Sign-off figures of the ORFS run of kirs_sar, from OpenSTA at each library corner."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "kirs_sar"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SECTION = re.compile(r"^### (\w+)\s*$", re.MULTILINE)
NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
CLOCK_EDGE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)\s*$", re.MULTILINE)
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def sections(text):
    """Splits the output of report.tcl at its '### name' lines."""
    marks = list(SECTION.finditer(text))
    parts = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        parts[mark.group(1)] = text[mark.end():end]
    return parts


def worst_slack(text, what):
    lines = [line for line in text.splitlines() if "slack (" in line]
    if not lines:
        raise ReportError(f"no {what} slack in the report")
    found = [SLACK.match(line) for line in lines]
    if not all(found):
        raise ReportError(f"unreadable {what} slack: " + "; ".join(line.strip() for line in lines))
    found = [match.groups() for match in found]
    for value, verdict in found:
        if (float(value) < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"{what} slack {value} is marked {verdict}")
    return min(float(value) for value, _ in found)


def launch_to_arrival(text):
    """Delay from the launching clock edge at the port to the path's end."""
    edges = CLOCK_EDGE.findall(text)
    arrivals = ARRIVAL.findall(text)
    if text.count("Startpoint:") != 1 or not edges or not arrivals:
        raise ReportError("clock-to-output report does not hold exactly one path")
    if not re.search(r"^Endpoint: ctl_(pa|pb|na|nb)\[\d\] \(output port", text, re.MULTILINE):
        raise ReportError("clock-to-output path does not end at a ctl_* port")
    return float(arrivals[0]) - float(edges[0][1])


def check_annotation(text):
    counts = {kind: int(count) for count, kind in UNANNOTATED.findall(text)}
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise ReportError("parasitic annotation report is incomplete")
    if counts["partially unannotated"]:
        raise ReportError("some nets are partially annotated")

    # CTS adds dummy loads (clkload*) whose outputs drive nothing, so they have no parasitics.
    listed = re.search(r"unannotated drivers\.\n((?:\s+\S+\n)*)", text).group(1).split()
    if len(listed) != counts["unannotated"] or any(not pin.startswith("clkload") for pin in listed):
        raise ReportError("nets without parasitics: " + " ".join(listed))


def corner_figures(text):
    """Worst slack and clock-to-output of one corner's report.tcl output."""
    parts = sections(text)
    missing = {"annotation", "setup", "hold", "clock_to_output"} - set(parts)
    if missing:
        raise ReportError("report lacks " + ", ".join(sorted(missing)))
    check_annotation(parts["annotation"])
    setup = worst_slack(parts["setup"], "setup")
    hold = worst_slack(parts["hold"], "hold")
    return {
        "setup": setup,
        "hold": hold,
        "slack": min(setup, hold),
        "clock_to_output": launch_to_arrival(parts["clock_to_output"]),
    }


def route_violations(metrics_file):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        metrics = json.loads(Path(metrics_file).read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"no route violation count in {metrics_file}: {error}")
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"route violation count {count!r} is not a count")
    return count


def run_sta(corner, results, log_file):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(
        os.environ,
        KIRS_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        KIRS_NETLIST=str(results / "6_final.v"),
        KIRS_SPEF=str(results / "6_final.spef"),
        KIRS_SDC=str(FLOW_DIR / "kirs_sar.sdc"),
    )
    for name in ("KIRS_LIBERTY", "KIRS_NETLIST", "KIRS_SPEF"):
        if not Path(env[name]).is_file():
            raise ReportError(f"{env[name]} is missing")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "report.tcl")]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise ReportError(f"sta failed at the {corner} corner, see {log_file}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME, build/flow")
    work = parser.parse_args().work
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        figures = {corner: corner_figures(run_sta(corner, results, work / f"sta_{corner}.log"))
                   for corner in LIBERTY}
        violations = route_violations(logs / "5_2_route.json")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {figures['slow']['slack']:.4f}")
    print(f"slack_fast_ns = {figures['fast']['slack']:.4f}")
    print(f"route_violations = {violations}")
    print(f"clock_to_output_ns = {figures['slow']['clock_to_output']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
