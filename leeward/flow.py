"""Stock OpenROAD flow on the sequencer's two blocks, for the flow bench and the wake netlist."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BLOCKS = ("wake_seq_always_on", "wake_seq_core")
CORES_PER_BLOCK = 2

SETTINGS = ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "LEEWARD_BUDGET", "SDC_FILE")

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.MULTILINE)


class FlowError(RuntimeError):
    """A flow step that failed, or a report that could not be read."""


# Reports

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError("%s is %r, not a number" % (what, text)) from None
    if not math.isfinite(value):
        raise FlowError("%s is %r, not a finite slack (INF means no constrained path)" % (what, text))
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError("%s is %r, not a count" % (what, text))
    return int(text)


def worst_slacks(text, source="timing report"):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError("%s gives the worst %s slack twice" % (source, kind))
        found[kind] = number(value, "worst %s slack in %s" % (kind, source))
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError("%s has no worst %s slack" % (source, " or ".join(missing)))
    return found["max"], found["min"]


def routing_violations(report, log, source="detailed routing"):
    """Violations left by the detailed router, from its DRC report and its last count in the log."""
    entries = len(DRC_ENTRY.findall(report))
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log of %s has no violation count" % source)
    last = count(counts[-1], "the router's last violation count in %s" % source)
    if last != entries:
        raise FlowError("%s: the router counted %d violations, its DRC report lists %d"
                        % (source, last, entries))
    return last


def antenna_violations(log, source="detailed routing"):
    """Nets that break the antenna rule after routing, from the last check in the route log."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise FlowError("the route log of %s has no antenna check" % source)
    return count(counts[-1], "antenna net violations in %s" % source)


INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
# The core's outputs float while its rail is off, so each may reach only the NAND or AND input
# of its isolation gate, where the other input (awake) cuts the path to ground.
ISOLATION = {
    "core_settle": [("sky130_fd_sc_hd__nand2_1", "pre_isolation", "B")],
    "core_ready": [("sky130_fd_sc_hd__and2_1", "ready_isolation", "B")],
}


def isolation_loads(verilog, source="always-on netlist"):
    """Check that each floating core output reaches only its isolation gate in the routed netlist."""
    loads = {net: [] for net in ISOLATION}
    for cell, name, body in INSTANCE.findall(verilog):
        for pin, net in PIN.findall(body):
            if net in loads:
                loads[net].append((cell, name, pin))
    for net, expected in ISOLATION.items():
        if sorted(loads[net]) != expected:
            raise FlowError("%s: %s reaches %s, not only its isolation gate" % (source, net, loads[net] or "nothing"))
    return loads


def worst_slack(reports):
    """Worst setup or hold slack over (source, text) timing reports."""
    values = [slack for source, text in reports for slack in worst_slacks(text, source)]
    if not values:
        raise FlowError("no timing report to take the worst slack of")
    return min(values)


def read(path):
    if not path.is_file():
        raise FlowError("%s was not written" % path)
    return path.read_text(errors="replace")


# Flow runs

def make_command(block, work):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            "DESIGN_CONFIG=%s" % (FLOW / ("%s.mk" % block)), "WORK_HOME=%s" % work,
            "NUM_CORES=%d" % CORES_PER_BLOCK]


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError("%s is not set" % name)
    # Yosys's abc can hang with a long TMPDIR
    return dict(os.environ, TMPDIR="/tmp")


def settings(block, work, env, names):
    """Values of the flow's own variables for one block."""
    names = list(names)
    result = subprocess.run(make_command(block, work) + ["-s"] + ["print-%s" % name for name in names],
                            cwd=work, env=env, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError("flow settings of %s: %s unset (make exit %d)"
                        % (block, ", ".join(missing) or "none", result.returncode))
    return values


def run_all(commands):
    """Start every (command, folder, log, env) at once and fail on any non-zero exit."""
    running = []
    for command, folder, log, env in commands:
        handle = open(log, "w")
        running.append((subprocess.Popen(command, cwd=folder, env=env, stdout=handle,
                                         stderr=subprocess.STDOUT), log, handle))
    failed = []
    for process, log, handle in running:
        process.wait()
        handle.close()
        if process.returncode != 0:
            failed.append("%s (exit %d)" % (log, process.returncode))
    if failed:
        raise FlowError("failed, see " + ", ".join(failed))


def flow(out):
    env = environment()
    blocks = {}
    for block in BLOCKS:
        work = out / block
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        (out / ("%s.v" % block)).unlink(missing_ok=True)
        blocks[block] = work

    # Both blocks at once
    run_all([(make_command(block, work), work, work / "flow.log", env) for block, work in blocks.items()])

    # Every corner of every block in a session of its own
    jobs, timing, configured = [], {}, {}
    for block, work in blocks.items():
        values = settings(block, work, env, SETTINGS)
        corners = values["CORNERS"].split()
        names = ["%s_%s" % (corner.upper(), kind) for corner in corners for kind in ("LIB_FILES", "RC_RULES")]
        values.update(settings(block, work, env, names))
        configured[block] = values
        for corner in corners:
            corner_env = dict(env,
                              LEEWARD_LIBERTY=values["%s_LIB_FILES" % corner.upper()],
                              LEEWARD_RC_RULES=values["%s_RC_RULES" % corner.upper()],
                              LEEWARD_ODB=str(Path(values["RESULTS_DIR"]) / "6_final.odb"),
                              LEEWARD_SDC=values["SDC_FILE"],
                              LEEWARD_BUDGET=values["LEEWARD_BUDGET"],
                              LEEWARD_SPEF=str(work / ("timing_%s.spef" % corner)))
            report = work / ("timing_%s.rpt" % corner)
            jobs.append((["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
                         work, report, corner_env))
            timing.setdefault(corner, []).append(report)
    run_all(jobs)

    # Figures
    slacks = {corner: worst_slack([(str(report), read(report)) for report in reports])
              for corner, reports in timing.items()}
    violations = 0
    for block, values in configured.items():
        route_log = read(Path(values["LOG_DIR"]) / "5_2_route.log")
        violations += routing_violations(read(Path(values["REPORTS_DIR"]) / "5_route_drc.rpt"), route_log, block)
        violations += antenna_violations(route_log, block)

    # Netlists with every placed cell, for the wake netlist
    isolation_loads(read(Path(configured["wake_seq_always_on"]["RESULTS_DIR"]) / "6_final_cells.v"))
    for block, values in configured.items():
        shutil.copyfile(Path(values["RESULTS_DIR"]) / "6_final_cells.v", out / ("%s.v" % block))
    return slacks, violations


def main(argv):
    parser = argparse.ArgumentParser(description="Route the sequencer's two blocks and print slack and violations.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv[1:])
    out = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        print("flow failed: give --out or run under the sign-off tool", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        out = out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        slacks, violations = flow(out)
        for corner in ("slow", "fast"):
            if corner not in slacks:
                raise FlowError("the flow has no %s corner" % corner)
    except (FlowError, OSError) as error:
        print("flow failed: %s" % error, file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("flow: %.0f s wall, %.0f s CPU" % (time.monotonic() - start, used.ru_utime + used.ru_stime),
          file=sys.stderr)
    print("slack_slow_ns = %.4f" % slacks["slow"])
    print("slack_fast_ns = %.4f" % slacks["fast"])
    print("violations = %d" % violations)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
