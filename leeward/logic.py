"""Command bench logic: the sequencer's self-checking testbench in Icarus, on the RTL and on gates."""

import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from leeward.model import Biquad, ModelError

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "wake_seq_tb.sv"
RTL = ROOT / "rtl" / "wake_seq.sv"
SYNTHESIS = ROOT / "scripts" / "synth_wake_seq.tcl"
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
TOP = "wake_seq_tb"

CLOCK_PERIOD = 100e-9

# fc across the specification's band and a spread of Q, each run with its own seed
CORNER_FREQUENCIES = (220e3, 250e3, 280e3)
QS = (0.6, 0.707, 0.8)
CASES = [(corner, q, 11 + 10 * index) for index, (corner, q) in enumerate(itertools.product(CORNER_FREQUENCIES, QS))]

FAIL = re.compile(r"^FAIL at \d+(\.\d+)? ns: \S.*$")
SUMMARY = re.compile(r"^summary: (\d+) checks, (\d+) failures$")

# Sequential kit cells the gate testbench can load: clock pin, data pin, pins held inactive
SEQUENTIAL = {
    "dfrtp": ("CLK", "D", ("RESET_B",)),
    "dfrtn": ("CLK_N", "D", ("RESET_B",)),
    "dfxtp": ("CLK", "D", ()),
    "dfstp": ("CLK", "D", ("SET_B",)),
    "dlclkp": ("CLK", "GATE", ()),
}
LATCHES = {"dlclkp"}
KIT_CELL = re.compile(r"^sky130_fd_sc_hd__(\w+?)_\d+$")
MODULE = re.compile(r"^module\s+(\w+)\s*\(.*?^endmodule", re.MULTILINE | re.DOTALL)
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)


class LogicError(RuntimeError):
    """A testbench that did not build, run or report in full."""


# Model step

def plusargs(corner, q, seed):
    """Plusargs of one run: the exact one-period update of the filter state, and the seed."""
    phi, gamma = Biquad(corner, q).transition(CLOCK_PERIOD)
    values = {"phi11": phi[0, 0], "phi12": phi[0, 1], "phi21": phi[1, 0], "phi22": phi[1, 1],
              "gamma1": gamma[0], "gamma2": gamma[1]}
    for name, value in values.items():
        if not math.isfinite(value):
            raise LogicError("model step %s is %r at %.0f Hz, Q %g" % (name, value, corner, q))
    return ["+%s=%.17g" % (name, value) for name, value in values.items()] + ["+seed=%d" % seed]


# Flops and latches of the gate netlist

def sequential_cells(text, top="wake_seq"):
    """Hierarchical path and kind of every flop and latch."""
    # module bodies without their headers
    modules = {match.group(1): match.group(0).split(";", 1)[-1] for match in MODULE.finditer(text)}
    if top not in modules:
        raise LogicError("no module %s in the gate netlist" % top)
    cells = []
    for kind, name, _ in INSTANCE.findall(modules[top]):
        if kind not in modules:
            continue
        for cell, instance, _ in INSTANCE.findall(modules[kind]):
            match = KIT_CELL.match(cell)
            if not match:
                raise LogicError("%s.%s is a %s, not a kit cell" % (name, instance, cell))
            stem = match.group(1)
            if stem.startswith("dly") or not stem.startswith(("df", "dl", "sdf", "edf", "sdl")):
                continue
            if stem not in SEQUENTIAL:
                raise LogicError("the testbench cannot load %s (%s)" % (instance, cell))
            path = "dut.%s.%s" % (name, instance + " " if instance.startswith("\\") else instance)
            cells.append((path, stem))
    if not cells:
        raise LogicError("no flop or latch in the gate netlist")
    return cells


def gate_state(cells):
    """Testbench include that loads every flop and latch of the gates through their pins."""
    lines = ["// Written by leeward.logic from the gate netlist",
             "localparam int STATE_BITS = %d;" % len(cells), "",
             "task automatic load_state(input logic [STATE_BITS-1:0] values);"]

    # Data and held pins
    for bit, (path, stem) in enumerate(cells):
        _, data, held = SEQUENTIAL[stem]
        lines += ["  case (values[%d])" % bit,
                  "    1'b0: force %s.%s = 1'b0;" % (path, data),
                  "    1'b1: force %s.%s = 1'b1;" % (path, data),
                  "    default: force %s.%s = 1'bx;" % (path, data),
                  "  endcase"]
        lines += ["  force %s.%s = 1'b1;" % (path, pin) for pin in held]

    # Clock pulse
    # Rising-edge flops take the rise and falling-edge flops the fall. Latches
    # close on the rise and stay closed until their data is released.
    def clocks(level, latches=True):
        return ["  force %s.%s = 1'b%d;" % (path, SEQUENTIAL[stem][0], level)
                for path, stem in cells if latches or stem not in LATCHES]

    lines += clocks(0) + ["  #1;"] + clocks(1) + ["  #2;"] + clocks(0, latches=False) + ["  #2;"]

    lines += ["  release %s.%s;" % (path, pin) for path, stem in cells
              for pin in (SEQUENTIAL[stem][1],) + SEQUENTIAL[stem][2]]
    lines += ["  #1;"]
    lines += ["  release %s.%s;" % (path, SEQUENTIAL[stem][0]) for path, stem in cells]
    lines += ["endtask", ""]
    return "\n".join(lines)


# Testbench output

def parse(text):
    """Checks, failures and failure lines of one testbench run."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError("the testbench printed nothing")
    summary = SUMMARY.match(lines[-1])
    if not summary:
        raise LogicError("the testbench did not finish: last line %r" % lines[-1])
    failed = []
    for line in lines[:-1]:
        if not FAIL.match(line):
            raise LogicError("unexpected testbench line %r" % line)
        failed.append(line)
    checks, failures = int(summary.group(1)), int(summary.group(2))
    if checks == 0:
        raise LogicError("the testbench ran no check")
    if failures != len(failed) or failures > checks:
        raise LogicError("the testbench counts %d failures of %d checks but printed %d"
                         % (failures, checks, len(failed)))
    return checks, failures, failed


def combine(results):
    """Totals over every run, which must all have run the same checks."""
    if not results:
        raise LogicError("no testbench run")
    counts = {checks for _, checks, _, _ in results}
    if len(counts) != 1:
        raise LogicError("runs report different numbers of checks: %s"
                         % ", ".join("%s %d" % (name, checks) for name, checks, _, _ in results))
    return sum(failures for _, _, failures, _ in results), sum(checks for _, checks, _, _ in results)


# Tools

def tool(command, folder, log, environment=None):
    """Run one tool in the run folder and return its output, which goes to the log as well."""
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError("%s cannot run: %s" % (command[0], error))
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-3:]
        raise LogicError("%s failed in %s (exit %d): %s"
                         % (command[0], folder, result.returncode, " | ".join(tail)))
    return result.stdout


def compile_bench(folder, name, sources, defines=(), includes=()):
    """Icarus executable of the testbench. Any message from the compiler fails the build."""
    command = ["iverilog", "-g2012", "-s", TOP, "-o", name + ".vvp"]
    command += ["-D" + define for define in defines] + ["-I" + str(path) for path in includes]
    output = tool(command + [str(path) for path in sources], folder, name + "_compile.log")
    if output.strip():
        raise LogicError("iverilog warned while building %s: %s"
                         % (name, output.strip().splitlines()[0]))
    return folder / (name + ".vvp")


def synthesise(folder, rtl):
    """Gate netlist of the RTL, made by the project's Yosys script in the run folder."""
    work = folder / "gates"
    (work / "rtl").mkdir(parents=True, exist_ok=True)
    (work / "tmp").mkdir(exist_ok=True)
    shutil.copyfile(rtl, work / "rtl" / "wake_seq.sv")
    environment = dict(os.environ, TMPDIR=str(work / "tmp"))
    tool(["yosys", "-q", "-l", "yosys.log", "-c", str(SYNTHESIS)], work, "yosys_output.log", environment)
    netlist = work / "build" / "wake_seq" / "wake_seq.v"
    if not netlist.is_file():
        raise LogicError("Yosys wrote no %s" % netlist)
    return netlist


def simulate(executable, name, arguments, folder):
    output = tool(["vvp", "-n", str(executable)] + arguments, folder, name + ".log")
    return parse(output)


# Bench

def build(folder, rtl=RTL, gates=True):
    """Testbench executables: the RTL, and the gates with the kit's cell models."""
    folder.mkdir(parents=True, exist_ok=True)
    executables = {"rtl": compile_bench(folder, "rtl", [TESTBENCH, rtl])}
    if gates:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise LogicError("PDK_ROOT is unset, so the gates have no cell models")
        models = Path(kit) / CELL_MODELS
        netlist = synthesise(folder, rtl)
        (folder / "gate_state.svh").write_text(gate_state(sequential_cells(netlist.read_text())))
        executables["gates"] = compile_bench(
            folder, "gates", [TESTBENCH, netlist, models / "primitives.v", models / "sky130_fd_sc_hd.v"],
            defines=("GATES", "FUNCTIONAL", "UNIT_DELAY=#1"), includes=(folder,))
    return executables


def run(folder, rtl=RTL, gates=True, cases=CASES):
    """Every case on every netlist, as (name, checks, failures, failure lines)."""
    results = []
    for kind, executable in build(folder, rtl, gates).items():
        for corner, q, seed in cases:
            name = "%s_%.0fk_q%.3f" % (kind, corner / 1e3, q)
            checks, failures, failed = simulate(executable, name, plusargs(corner, q, seed), folder)
            results.append((name, checks, failures, failed))
    return results


def main():
    try:
        results = run(Path(os.environ["SIGNOFF_DIR"]))
        failures, checks = combine(results)
    except KeyError as error:
        print("logic bench failed: %s unset" % error, file=sys.stderr)
        return 1
    except (LogicError, ModelError, OSError) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        return 1
    for name, run_checks, run_failures, failed in results:
        print("%s: %d checks, %d failures" % (name, run_checks, run_failures))
        for line in failed:
            print("%s: %s" % (name, line))
    print("failures = %d" % failures)
    print("checks = %d" % checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
