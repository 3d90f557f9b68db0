"""kabru_decoder through the stock OpenROAD flow (sky130hd), and the figures of the routed block.

    python3 -m kabru.flow    command bench: a whole run into $SIGNOFF_DIR/flow (else build/flow), then its reports
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kabru import logic, reset
from kabru.measure import MeasurementError, read_text

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "kabru_decoder"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
GROUPS = ("sequential", "combinational", "clock")

# OpenSTA's worst slack where no path is constrained
UNCONSTRAINED = 1e20

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(r"corner (\w+)")
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER})")
SAMPLER_LINE = re.compile(rf"sampler slack max ({NUMBER})")
POWER_ROW = re.compile(rf"(\w+)((?:\s+{NUMBER}){{4}})\s+{NUMBER}%")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_TABLE = [
    re.compile(r"Group\s+Internal\s+Switching\s+Leakage\s+Total"),
    re.compile(r"Power\s+Power\s+Power\s+Power \(Watts\)"),
    re.compile(r"-+"),
    re.compile(rf"(?:{NUMBER}%\s*)+"),
]

VIOLATION_LINE = re.compile(r"violation type: .+")
VIOLATION_DETAIL = re.compile(r"(srcs|comment|congestion information):.*|bbox = .+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

ANNOTATION_COUNT = re.compile(r"(vcd|saif|input|unannotated)\s+(\d+)")
ANNOTATION_LIST = "Unannotated pins:"
FIGURE_LINE = re.compile(rf"(\w+) = ({NUMBER})")

STAT_TOTAL = re.compile(rf"(\d+)\s+{NUMBER}\s+cells")
STAT_CELL = re.compile(rf"(\d+)\s+{NUMBER}\s+(sky130_\w+)")
REGISTER_CELL = re.compile(r"sky130_fd_sc_hd__(df|dl|sdf|edf)\w*")


def parse_corners(text, corners=CORNERS):
    """Worst setup and hold slack, the samplers' setup slack (ns), total power and its groups (W) of each corner."""
    found = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if match := CORNER_LINE.fullmatch(line):
            current = match.group(1)
            if current in found:
                raise MeasurementError(f"line {number}: corner {current} appears twice")
            found[current] = {}
            continue
        if current is None:
            raise MeasurementError(f"line {number} comes before any corner: {raw!r}")
        section = found[current]
        if match := SLACK_LINE.fullmatch(line):
            key = "setup" if match.group(1) == "max" else "hold"
            store(section, key, float(match.group(2)), number)
        elif match := SAMPLER_LINE.fullmatch(line):
            store(section, "sampler_setup", float(match.group(1)), number)
        elif match := POWER_ROW.fullmatch(line):
            value = float(match.group(2).split()[3])
            if match.group(1) == "Total":
                store(section, "power", value, number)
            elif match.group(1) in POWER_GROUPS:
                store(section, match.group(1).lower(), value, number)
            else:
                raise MeasurementError(f"line {number}: unknown power group {match.group(1)}")
        elif not any(pattern.fullmatch(line) for pattern in POWER_TABLE):
            raise MeasurementError(f"line {number} is not part of the corner report: {raw!r}")

    if set(found) != set(corners):
        raise MeasurementError(f"corners {sorted(found)} in the report, expected {sorted(corners)}")
    for corner, section in found.items():
        for key in ("setup", "hold", "sampler_setup", "power", *(group.lower() for group in POWER_GROUPS)):
            if key not in section:
                raise MeasurementError(f"corner {corner} has no {key} figure")
            if not math.isfinite(section[key]) or abs(section[key]) >= UNCONSTRAINED:
                raise MeasurementError(f"corner {corner}: {key} is {section[key]}, so nothing was timed")
        groups = section.pop("macro") + section.pop("pad") + sum(section[group] for group in GROUPS)
        if abs(groups - section["power"]) > 1e-3 * section["power"] + 1e-12:
            raise MeasurementError(f"corner {corner}: the power groups add up to {groups}, not the total {section['power']}")
    return found


def store(section, key, value, number):
    if key in section:
        raise MeasurementError(f"line {number}: a second {key} figure in one corner")
    section[key] = value


def worst(figures):
    """Least setup and hold slack and the highest power over the corners, with the corner of each."""
    return {
        "setup": min((section["setup"], corner) for corner, section in figures.items()),
        "hold": min((section["hold"], corner) for corner, section in figures.items()),
        "power": max((section["power"], corner) for corner, section in figures.items()),
    }


def count_route_violations(report):
    """Number of violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, raw in enumerate(report.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if VIOLATION_LINE.fullmatch(line):
            count += 1
        elif not (count and VIOLATION_DETAIL.fullmatch(line)):
            raise MeasurementError(f"line {number} of the router report is not a violation record: {raw!r}")
    return count


def router_final_count(log):
    """The router's own count after its last iteration."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise MeasurementError("the router log gives no final violation count")
    return int(counts[-1])


def parse_synth_stat(text):
    """Cell and register counts of the synthesised netlist, from Yosys's statistics."""
    totals = [int(match.group(1)) for line in text.splitlines() if (match := STAT_TOTAL.fullmatch(line.strip()))]
    rows = [match.groups() for line in text.splitlines() if (match := STAT_CELL.fullmatch(line.strip()))]
    if len(totals) != 1:
        raise MeasurementError(f"{len(totals)} cell totals in the synthesis statistics, expected 1")
    if sum(int(count) for count, _ in rows) != totals[0]:
        raise MeasurementError(f"the cell rows do not add up to the total of {totals[0]}")
    registers = sum(int(count) for count, name in rows if REGISTER_CELL.fullmatch(name))
    return totals[0], registers


def parse_annotation(text):
    """Pins annotated from VCD and pins left unannotated, from report_activity_annotation -report_unannotated."""
    counts = {}
    listed = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if listed is not None:
            listed += 1
        elif line == ANNOTATION_LIST:
            listed = 0
        elif match := ANNOTATION_COUNT.fullmatch(line):
            if match.group(1) in counts:
                raise MeasurementError(f"line {number}: a second {match.group(1)} count")
            counts[match.group(1)] = int(match.group(2))
        else:
            raise MeasurementError(f"line {number} is not part of the annotation report: {raw!r}")

    if "unannotated" not in counts or listed is None:
        raise MeasurementError("the annotation report has no unannotated count or list")
    if listed != counts["unannotated"]:
        raise MeasurementError(f"{counts['unannotated']} unannotated pins counted but {listed} listed")
    stated = [origin for origin in ("saif", "input") if counts.get(origin)]
    if stated:
        raise MeasurementError(f"pins annotated from {', '.join(stated)}, not only from the VCD")
    if not counts.get("vcd"):
        raise MeasurementError("no pin was annotated from the VCD")
    return counts["vcd"], counts["unannotated"]


def parse_figures(text, names):
    """Figures printed as name = value; a missing or repeated one raises."""
    figures = {}
    for line in text.splitlines():
        if match := FIGURE_LINE.fullmatch(line.strip()):
            if match.group(1) in figures:
                raise MeasurementError(f"{match.group(1)} is printed twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the output")
    return figures


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    """A whole run of the stock flow into work. Returns its CPU and wall time in seconds."""
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} not found")
    try:
        flow_home = Path(os.environ["FLOW_HOME"])
        os.environ["PDK_ROOT"]
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None
    if not (flow_home / "Makefile").is_file():
        raise MeasurementError(f"no flow Makefile in {flow_home}")

    # a run always starts clean, because the flow's make rules do not follow the hook scripts
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"KABRU_PYTHON={sys.executable}", "finish"]

    # KLayout, Yosys and the GUI library of OpenROAD keep state under HOME, so the
    # run gets a home of its own inside the work folder
    home = work / "home"
    runtime = home / "runtime"
    runtime.mkdir(parents=True, mode=0o700)
    environment = dict(os.environ, TMPDIR="/tmp", HOME=str(home), XDG_RUNTIME_DIR=str(runtime))
    for name in ("XDG_CONFIG_HOME", "XDG_CACHE_HOME", "XDG_DATA_HOME", "XDG_STATE_HOME"):
        environment.pop(name, None)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise MeasurementError(f"the flow failed (make exit {status}), see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, wall


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def main(arguments):
    if arguments:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        work = work_folder()
        cpu, wall = run_flow(work)
        results, reports, logs = (stage_folder(work, kind) for kind in ("results", "reports", "logs"))
        for product in ("1_2_yosys.v", "6_final.v", "6_final.odb", "6_final.gds"):
            if not (results / product).is_file():
                raise MeasurementError(f"the flow left no {product}")

        violations = count_route_violations(read_text(reports / "5_route_drc.rpt"))
        if violations != router_final_count(read_text(logs / "5_2_route.log")):
            raise MeasurementError(f"{violations} violations in the router report, but its log says otherwise")
        figures = parse_corners(read_text(reports / "6_corners.rpt"))
        worst_figures = worst(figures)
        cells, registers = parse_synth_stat(read_text(reports / "synth_stat.txt"))

        annotated, unannotated = parse_annotation(read_text(reports / "6_activity.rpt"))
        if unannotated:
            raise MeasurementError(f"{unannotated} pins have no activity from the VCD, see 6_activity.rpt")
        activity = parse_figures(read_text(logs / "6_activity.log"), logic.ACTIVITY_FIGURES)

        synthesised = reset.simulate_netlist(results / "1_2_yosys.v", work / "reset_synth")
        routed = reset.simulate_netlist(results / "6_final.v", work / "reset_routed")
    except MeasurementError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_figures['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst_figures['hold'][0]:.4f}")
    print(f"power_uw = {1e6 * worst_figures['power'][0]:.2f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold']:.4f}")
        print(f"sampler_setup_slack_{corner}_ns = {figures[corner]['sampler_setup']:.4f}")
        print(f"power_{corner}_uw = {1e6 * figures[corner]['power']:.2f}")
        for group in GROUPS:
            print(f"power_{corner}_{group}_uw = {1e6 * figures[corner][group]:.2f}")
    print(f"activity_annotated_pins = {annotated}")
    print(f"activity_clocks = {activity['recorded_clocks']:.0f}")
    print(f"activity_checked_codes = {activity['checked_codes']:.0f}")
    print(f"activity_failures = {activity['failures']:.0f}")
    print(f"synth_cells = {cells}")
    print(f"synth_registers = {registers}")
    print(f"gate_unknown_outputs = {synthesised.unknown}")
    print(f"routed_unknown_outputs = {routed.unknown}")
    print(f"gate_clocks_checked = {synthesised.clocks}")
    print(f"flow_cpu_s = {cpu:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
