"""The sequencer through the kit's OpenROAD flow: routing violations, and slack at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import MeasurementError, run

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
STAGES = Path("ihp-sg13g2") / "tolvex_sequencer" / "base"
CORNERS = ("slow", "fast")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ROUTE_FIGURES = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_FIGURES = ("finish__design__instance__count__stdcell", "finish__design__core__area",
                  "finish__design__die__area", "finish__timing__setup__ws", "finish__timing__hold__ws")
# a caller's make must not hand its jobs or flags to the flow's own make
UNINHERITED = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_slack(path):
    """Worst setup and hold slack in ns, from the report_worst_slack lines of a corner's report.

    A warning of check_setup (an unconstrained endpoint, an unclocked register, a loop) fails, because
    the worst slack would then leave paths out.
    """
    text = read_text(path)
    warning = re.search(r"^Warning: (.*)$", text, re.M)
    if warning:
        raise MeasurementError(f"{path}: {warning[1]}")
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise MeasurementError(f"{path} gives the worst {side} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise MeasurementError(f"{path} gives the worst {side} slack as {value!r}") from None
        if not math.isfinite(slack):
            raise MeasurementError(f"{path} gives the worst {side} slack as {value}, so no path was timed")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise MeasurementError(f"{path} gives no worst {side} slack")
    return found["max"], found["min"]


def worst_slack(corners):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise MeasurementError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_metrics(path, names):
    """{name: value} of the named figures in one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path} holds no metrics")
    values = {}
    for name in names:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path} gives no number for {name}")
        values[name] = value
    return values


def count(value, name):
    if value < 0 or value != int(value):
        raise MeasurementError(f"{name} is {value}, not a count")
    return int(value)


def violations(route_metrics, drc_report):
    """Detailed-route DRC violations and antenna violations, once the route's DRC report agrees with its metric."""
    errors = count(route_metrics["detailedroute__route__drc_errors"], "the detailed route's DRC count")
    antennas = count(route_metrics["detailedroute__antenna__violating__nets"], "the antenna violation count")
    listed = len(re.findall(r"^\s*violation type:", read_text(drc_report), re.M))
    if listed != errors:
        raise MeasurementError(f"{drc_report} lists {listed} violations against the metric's {errors}")
    return errors + antennas


def flow_folder(environment):
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(folder, environment):
    if not environment.get("FLOW_HOME"):
        raise MeasurementError("FLOW_HOME is not set")

    # every run starts empty, because the flow's make reuses whatever results it finds
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    log = folder / "flow.log"
    child = {name: value for name, value in environment.items() if name not in UNINHERITED}
    with log.open("w") as output:
        done = subprocess.run(["sh", str(SCRIPT), str(folder)], cwd=ROOT, env=child, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasurementError(f"the flow failed (exit {done.returncode}); see {log}")


def main():
    environment = os.environ
    folder = flow_folder(environment)
    run_flow(folder, environment)

    corners = {corner: read_slack(folder / f"timing_{corner}.rpt") for corner in CORNERS}
    setup, hold = worst_slack(corners)
    route = read_metrics(folder / "logs" / STAGES / "5_2_route.json", ROUTE_FIGURES)
    finish = read_metrics(folder / "logs" / STAGES / "6_report.json", FINISH_FIGURES)
    found = violations(route, folder / "reports" / STAGES / "5_route_drc.rpt")

    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.6g}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.6g}")
    print(f"flow: the flow's own final slack, both corners in one session, setup "
          f"{finish['finish__timing__setup__ws']:.4f} ns, hold {finish['finish__timing__hold__ws']:.4f} ns")
    print(f"cells = {count(finish['finish__design__instance__count__stdcell'], 'the cell count')}")
    print(f"core_area_um2 = {finish['finish__design__core__area']:.6g}")
    print(f"die_area_um2 = {finish['finish__design__die__area']:.6g}")
    print(f"violations = {found}")
    print(f"setup_slack_ns = {setup:.6g}")
    print(f"hold_slack_ns = {hold:.6g}")


if __name__ == "__main__":
    run(main, "flow", ["violations", "setup_slack_ns", "hold_slack_ns"])
