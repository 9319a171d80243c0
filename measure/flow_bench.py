"""Takes the conversion control's synthesised netlist through the stock OpenROAD flow and prints its
violations and slack."""

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from measure.table import MeasurementError, run_command

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "ihp-sg13g2/conversion_control/base"
# make logic writes both from one synthesis; the flow takes the Verilog (flow/config.mk).
SYNTHESIS = ["build/logic/conversion_control.v", "build/logic/conversion_control.spice"]
GATE_NETLIST = ROOT / SYNTHESIS[1]
# A stalled router or timer must fail the bench rather than hold the run.
FLOW_TIMEOUT_SECONDS = 1200
TIMING_TIMEOUT_SECONDS = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINES = {
    "unrouted_nets": (r"unrouted nets", r"\d+"),
    "setup_slack_ns": (r"worst setup slack", NUMBER),
    "hold_slack_ns": (r"worst hold slack", NUMBER),
}


def verilog_cell_counts(text):
    """Kit cells by type in a structural Verilog netlist."""
    counts = Counter(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, flags=re.MULTILINE))
    if not counts:
        raise MeasurementError("no kit cell in the Verilog netlist")
    return counts


def spice_cell_counts(text):
    """Kit cells by type in a SPICE subcircuit of kit cell instances."""
    counts = Counter(line.split()[-1] for line in text.splitlines() if line[:1].lower() == "x")
    if not counts:
        raise MeasurementError("no kit cell in the SPICE netlist")
    return counts


def compare_cell_counts(routed, simulated):
    """The cell count of a routed netlist whose cells match the simulated netlist's, type by type."""
    differences = [f"{cell} {routed[cell]} routed, {simulated[cell]} simulated"
                   for cell in sorted(set(routed) | set(simulated)) if routed[cell] != simulated[cell]]
    if differences:
        raise MeasurementError("the flow's netlist is not the benches' gate netlist: " + "; ".join(differences))
    return sum(routed.values())


def check_synthesis_current():
    """Fails when build/logic is older than its sources, so that the flow never routes a stale netlist."""
    try:
        result = subprocess.run(["make", "-q", *SYNTHESIS], cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMING_TIMEOUT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"make did not finish: {error}") from None
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(SYNTHESIS)} missing or out of date: run make logic")


def parse_drc_report(text):
    """Violations in a detailed router's report; the router writes an empty report when it has none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^violation type:", text, flags=re.MULTILINE))
    if count == 0:
        raise MeasurementError("the DRC report has text but no 'violation type:' entry")
    return count


def parse_corner_report(text):
    values = {}
    for name, (label, pattern) in CORNER_LINES.items():
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(label)]
        if len(lines) != 1:
            raise MeasurementError(f"{len(lines)} lines '{label}' in the corner report")
        match = re.fullmatch(rf"{label} ({pattern})", lines[0])
        if not match:
            raise MeasurementError(f"garbled line '{lines[0]}'")
        values[name] = float(match[1])
    return values


def combine(drc_violations, corners):
    """The three figures from the DRC count and the per-corner values, taking the worst corner."""
    if set(corners) != set(CORNERS):
        raise MeasurementError(f"corners {sorted(corners)} instead of {sorted(CORNERS)}")
    unrouted = max(values["unrouted_nets"] for values in corners.values())
    return {
        "violations": drc_violations + unrouted,
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
    }


def read_report(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def run(command, folder, log, timeout, environment=None):
    try:
        with open(folder / log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{command[0]} did not finish: {error}") from None
    if result.returncode != 0:
        tail = "\n".join((folder / log).read_text().splitlines()[-15:])
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")


def run_flow(folder, work):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={len(os.sched_getaffinity(0))}",
    ]
    run(command, folder, "flow.log", FLOW_TIMEOUT_SECONDS, environment)


def run_timing(folder, work, corner, liberty):
    report = folder / f"timing_{corner}.rpt"
    environment = dict(
        os.environ,
        RESULTS=str(work / "results" / DESIGN),
        CORNER_LIBERTY=str(LIBERTY / liberty),
        SDC=str(FLOW / "constraint.sdc"),
        REPORT=str(report),
    )
    command = ["openroad", "-no_splash", "-exit", str(FLOW / "final_timing.tcl")]
    run(command, folder, f"timing_{corner}.log", TIMING_TIMEOUT_SECONDS, environment)
    return read_report(report)


def measure(folder):
    check_synthesis_current()
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run_flow(folder, work)
    cells = compare_cell_counts(verilog_cell_counts(read_report(work / "results" / DESIGN / "1_2_yosys.v")),
                                spice_cell_counts(read_report(GATE_NETLIST)))
    print(f"flow bench: routes the benches' gate netlist, {cells} cells", file=sys.stderr)
    drc = parse_drc_report(read_report(work / "reports" / DESIGN / "5_route_drc.rpt"))
    corners = {corner: parse_corner_report(run_timing(folder, work, corner, liberty))
               for corner, liberty in CORNERS.items()}
    for corner, values in corners.items():
        print(f"flow bench, {corner}: " + ", ".join(f"{name} {value:g}" for name, value in values.items()),
              file=sys.stderr)
    return combine(drc, corners)


def main():
    return run_command(measure, "flow")


if __name__ == "__main__":
    sys.exit(main())
