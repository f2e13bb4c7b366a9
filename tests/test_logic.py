import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from leeward import logic
from leeward.logic import LogicError
from leeward.model import Biquad

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SEQUENTIAL = (CASES / "gates_sequential.v").read_text()


# model step in the plusargs

def values(arguments):
    return {name: float(value) for name, value in (argument[1:].split("=") for argument in arguments)}


def test_plusargs_carry_the_exact_step_in_its_order():
    args = values(logic.plusargs(250e3, 0.707, 31))
    phi, gamma = Biquad(250e3, 0.707).transition(100e-9)
    assert [args[name] for name in ("phi11", "phi12", "phi21", "phi22")] == list(phi.flatten())
    assert [args["gamma1"], args["gamma2"]] == list(gamma)
    assert args["seed"] == 31

    # node 2 feeds back negatively into node 1, and node 1 drives node 2
    assert args["phi12"] < 0 < args["phi21"]


def test_plusargs_step_settles_like_the_butterworth_wake():
    args = values(logic.plusargs(250e3, 0.707, 1))
    phi = np.array([[args["phi11"], args["phi12"]], [args["phi21"], args["phi22"]]])
    gamma = np.array([args["gamma1"], args["gamma2"]])
    assert np.allclose(np.linalg.solve(np.eye(2) - phi, gamma), [1.0, 1.0], rtol=1e-9)

    # 1% settling in about 4.2 us of 100 ns steps, and well inside the 63 steps before ready
    state, outside = np.zeros(2), 0
    for step in range(1, 300):
        state = phi @ state + gamma * 0.1
        if abs(state[1] - 0.1) > 1e-3:
            outside = step
    assert 38 <= outside <= 45


# testbench output

GOOD = """FAIL at 26710.000 ns: wake with en rising while clk is low: ready rose at rising edge 86 after BIAS, planned at 85
FAIL at 92480.5 ns: en low 30.0 ns after rising edge 87 (READY): outputs left the plan
summary: 210 checks, 2 failures
"""


def test_parse_counts_checks_and_failures():
    checks, failures, failed = logic.parse(GOOD)
    assert (checks, failures) == (210, 2)
    assert failed[1].startswith("FAIL at 92480.5 ns: en low")
    assert logic.parse("summary: 12 checks, 0 failures\n") == (12, 0, [])


@pytest.mark.parametrize("text, message", [
    ("", "printed nothing"),
    (GOOD.rsplit("summary", 1)[0], "did not finish"),
    (GOOD + "FAIL at 1 ns: late\n", "did not finish"),
    ("VCD warning: no dump\n" + GOOD, "unexpected testbench line"),
    (GOOD.replace("2 failures", "1 failures"), "counts 1 failures"),
    (GOOD.replace("2 failures", "3 failures"), "counts 3 failures"),
    ("summary: 0 checks, 0 failures\n", "no check"),
    ("summary: 210 checks, -1 failures\n", "did not finish"),
    ("summary: 12 checks 0 failures\n", "did not finish"),
])
def test_parse_of_garbled_or_missing_output_fails(text, message):
    with pytest.raises(LogicError, match=message):
        logic.parse(text)


def test_combine_adds_runs_of_equal_length():
    runs = [("rtl", 210, 0, []), ("gates", 210, 3, ["FAIL"] * 3)]
    assert logic.combine(runs) == (3, 420)
    assert logic.combine(runs[::-1]) == (3, 420)


def test_combine_of_short_or_missing_runs_fails():
    with pytest.raises(LogicError, match="different numbers"):
        logic.combine([("rtl", 210, 0, []), ("gates", 156, 0, [])])
    with pytest.raises(LogicError, match="different numbers"):
        logic.combine([("gates", 156, 0, []), ("rtl", 210, 0, [])])
    with pytest.raises(LogicError, match="no testbench run"):
        logic.combine([])


# flops and latches of the gates

def test_sequential_cells_of_small_netlist():
    assert logic.sequential_cells(SEQUENTIAL) == [
        ("dut.always_on.ready_gate", "dlclkp"),
        ("dut.always_on.\\sync.second ", "dfrtn"),
        ("dut.core.flop", "dfrtp"),
    ]


def test_gate_state_pulses_each_clock_pin_the_right_way():
    text = logic.gate_state(logic.sequential_cells(SEQUENTIAL))
    assert "localparam int STATE_BITS = 3;" in text
    assert "default: force dut.core.flop.D = 1'bx;" in text
    assert "force dut.always_on.\\sync.second .RESET_B = 1'b1;" in text

    # flops go low, high and low again; the latch goes low and stays high until its data is released
    flop = [line.strip() for line in text.splitlines() if line.strip().startswith("force dut.core.flop.CLK ")]
    negative = [line.strip() for line in text.splitlines() if ".CLK_N = " in line]
    latch = [line.strip() for line in text.splitlines() if "ready_gate.CLK = " in line]
    assert [line[-5:] for line in flop] == ["1'b0;", "1'b1;", "1'b0;"]
    assert [line[-5:] for line in negative] == ["1'b0;", "1'b1;", "1'b0;"]
    assert [line[-5:] for line in latch] == ["1'b0;", "1'b1;"]
    lines = text.splitlines()
    assert lines.index("  release dut.always_on.ready_gate.GATE;") < lines.index("  release dut.always_on.ready_gate.CLK;")


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__dfrtp_1 flop", "sky130_fd_sc_hd__sdfrtp_1 flop", "cannot load flop"),
    ("sky130_fd_sc_hd__clkinv_1 toggle", "my_inverter toggle", "not a kit cell"),
    ("module wake_seq(clk", "module wake_seq_top(clk", "no module wake_seq"),
])
def test_sequential_cells_of_unusable_netlist_fail(old, new, message):
    assert old in SEQUENTIAL
    with pytest.raises(LogicError, match=message):
        logic.sequential_cells(SEQUENTIAL.replace(old, new, 1))


def test_netlist_without_flops_fails():
    text = SEQUENTIAL.replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_1")
    text = text.replace("sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__buf_1")
    text = text.replace("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__buf_1")
    with pytest.raises(LogicError, match="no flop or latch"):
        logic.sequential_cells(text)


# testbench on the RTL

def patched_rtl(folder, name):
    """Copy of the RTL with one of the planted faults applied."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copyfile(ROOT / "rtl" / "wake_seq.sv", folder / "rtl" / "wake_seq.sv")
    with open(ROOT / "tests" / "faults" / name) as patch:
        subprocess.run(["patch", "-s", "-p1"], cwd=folder, stdin=patch, check=True)
    return folder / "rtl" / "wake_seq.sv"


def test_rtl_passes_and_planted_late_ready_fails(tmp_path):
    case = [(250e3, 0.707, 11)]
    clean = logic.run(tmp_path / "clean", gates=False, cases=case)
    assert [(name, failures) for name, _, failures, _ in clean] == [("rtl_250k_q0.707", 0)]
    assert clean[0][1] >= 10

    rtl = patched_rtl(tmp_path / "copy", "ready_compare_late.patch")
    faulty = logic.run(tmp_path / "fault", rtl=rtl, gates=False, cases=case)
    assert faulty[0][1] == clean[0][1]
    assert faulty[0][2] > 0
    assert any("ready rose at rising edge 86 after BIAS, planned at 85" in line for line in faulty[0][3])


def test_reset_check_fails_on_ready_without_isolation(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "ready_not_isolated.patch")
    assert "assign ready = core_ready;" in rtl.read_text()
    faulty = logic.run(tmp_path / "fault", rtl=rtl, gates=False, cases=[(250e3, 0.707, 11)])
    assert faulty[0][2] > 0
    assert any("unknown output after en fell" in line for line in faulty[0][3])


MISSED_FIRST_STAGE = ("listed miss: the bench passes the ready isolation gate on the first synchroniser stage, "
                      "because the core is held in reset whenever only that stage is high")


@pytest.mark.xfail(strict=False, raises=AssertionError, reason=MISSED_FIRST_STAGE)
def test_ready_isolation_on_first_stage_fails(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", "ready_isolation_first_stage.patch")
    assert "first_stage & core_ready" in rtl.read_text()
    faulty = logic.run(tmp_path / "fault", rtl=rtl, cases=[(250e3, 0.707, 11)])
    assert [name for name, _, _, _ in faulty] == ["rtl_250k_q0.707", "gates_250k_q0.707"]
    assert sum(failures for _, _, failures, _ in faulty) > 0


def test_missing_tool_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "iverilog cannot run" in captured.err


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
