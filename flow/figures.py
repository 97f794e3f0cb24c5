#!/usr/bin/env python3
import re
import sys
from pathlib import Path

DESIGN = "autoscip_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def last_match(pattern, text, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no line matches {pattern!r}")
    return found[-1]


def section(text, title, path):
    match = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=====|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"{path}: no section 'finish {title}'")
    return match.group(1)


def worst_slack(text, title, path):
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", section(text, title, path), re.MULTILINE)
    if not slacks:
        raise ReportError(f"{path}: section 'finish {title}' holds no slack")
    return min(float(slack) for slack in slacks)


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    # ROUTING DRC
    # An empty report is a clean route, so the router's own last count must agree with it.
    drc_path = reports / "5_route_drc.rpt"
    drc_listed = len(re.findall(r"^\s*violation type:", read(drc_path), re.MULTILINE))
    route_path = logs / "5_2_route.log"
    route_log = read(route_path)
    drc_counted = int(last_match(r"Number of violations = (\d+)", route_log, route_path))
    if drc_listed != drc_counted:
        raise ReportError(f"{drc_path}: lists {drc_listed} violations, the router counted {drc_counted}")

    # ANTENNAS
    antenna_path = reports / "drt_antennas.log"
    antenna_report = read(antenna_path)
    antenna_nets = int(last_match(r"ANT-0002\] Found (\d+) net violations", route_log, route_path))
    if antenna_nets == 0 and antenna_report.strip():
        raise ReportError(f"{antenna_path}: not empty, but the router found no antenna violation")

    # ELECTRICAL RULES
    finish_path = reports / "6_finish.rpt"
    finish = read(finish_path)
    electrical = 0
    for rule in ("slew", "fanout", "cap"):
        electrical += int(last_match(rf"^max {rule} violation count (\d+)", finish, finish_path))

    # CORNERS AND DERATE
    final_log_path = logs / "6_report.log"
    final_log = read(final_log_path)
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", final_log, re.MULTILINE):
            raise ReportError(f"{final_log_path}: the {corner} corner was not read")
    sdc_path = results / "6_final.sdc"
    sdc = read(sdc_path)
    for derate in (r"-early\s+0\.95", r"-late\s+1\.05"):
        if not re.search(rf"^set_timing_derate\b.*{derate}", sdc, re.MULTILINE):
            raise ReportError(f"{sdc_path}: no set_timing_derate {derate}")

    # SLACK
    # Without -corner the checks give the worst path of every group over both corners.
    setup = worst_slack(finish, "report_checks -path_delay max", finish_path)
    hold = worst_slack(finish, "report_checks -path_delay min", finish_path)

    return drc_counted + antenna_nets + electrical, setup, hold


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    try:
        violations, setup, hold = figures(work)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
