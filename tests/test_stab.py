import math
from pathlib import Path

import numpy as np
import pytest

from leeward import bench, measure, stab
from leeward.bench import BenchError
from leeward.measure import MeasureError


# loop gain from two injections

def two_port_runs(y11, y12, y21, y22):
    """What the voltage run and the current run read at a break with these y-parameters."""
    total = y11 + y12 + y21 + y22
    driver = -(y12 + y22) / total
    gate = driver + 1
    probe = (y11 + y12) / total
    return gate, driver, probe, np.ones_like(probe)


def test_double_injection_is_exact_with_loading_both_ways():
    s = 2j * np.pi * np.logspace(3, 9, 61)
    gm, go, co, cy, cb = 40e-6, 1e-7, 2e-12, 0.5e-12, 0.2e-12
    runs = two_port_runs(go + s * (co + cb), gm - s * cb, -s * cb, s * (cy + cb))
    expected = gm / (go + s * (co + cy))
    assert np.allclose(measure.double_injection(*runs), expected, rtol=1e-9)

    # the voltage ratio alone is off wherever the gate side loads the break
    gate, driver, _, _ = runs
    assert np.max(np.abs(-driver / gate / expected - 1)) > 0.2


def test_double_injection_of_bilateral_two_port():
    s = 2j * np.pi * np.logspace(3, 8, 11)
    y11, y12, y21, y22 = 1e-6 + s * 1e-12, 30e-6 + 0 * s, 2e-6 - s * 1e-13, 4e-7 + s * 3e-13
    expected = (y12 - y21) / (y11 + y22 + 2 * y21)
    assert np.allclose(measure.double_injection(*two_port_runs(y11, y12, y21, y22)), expected, rtol=1e-9)


def test_double_injection_of_garbled_runs_fails():
    gate, driver, probe, injected = two_port_runs(*(np.full(5, value, dtype=complex) for value in (1e-6, 2e-5, 0, 1e-6)))
    with pytest.raises(MeasureError):
        measure.double_injection(gate[:4], driver, probe, injected)
    probe[2] = np.nan
    with pytest.raises(MeasureError):
        measure.double_injection(gate, driver, probe, injected)


# phase margin

def integrator_and_pole(f, crossing, pole):
    """Loop gain with a pole at 1 Hz and one at `pole`, scaled to cross unity at `crossing`."""
    s = 2j * np.pi * f
    low = 2 * np.pi
    gain = abs(2j * np.pi * crossing + low) * abs(1 + 1j * crossing / pole)
    return gain / ((s + low) * (1 + s / (2 * np.pi * pole)))


def test_phase_margin_of_known_loops():
    f = np.logspace(1, 9, 641)
    crossing = 1e6
    margin, at = measure.phase_margin(f, integrator_and_pole(f, crossing, crossing / math.tan(math.radians(30))))
    assert margin == pytest.approx(60.0, abs=0.05)
    assert at == pytest.approx(crossing, rel=2e-3)
    margin, at = measure.phase_margin(f, integrator_and_pole(f, crossing, crossing))
    assert margin == pytest.approx(45.0, abs=0.05)
    assert at == pytest.approx(crossing, rel=2e-3)


def test_phase_margin_of_positive_feedback_fails():
    f = np.logspace(0, 9, 721)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -integrator_and_pole(f, 1e6, 3e6))


def test_phase_margin_without_crossing_fails():
    f = np.logspace(0, 9, 721)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, 0.5 * integrator_and_pole(f, 1e6, 3e6) / integrator_and_pole(f, 1e6, 3e6)[0])
    with pytest.raises(MeasureError):
        measure.phase_margin(f[:300], integrator_and_pole(f[:300], 1e6, 3e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(f[::-1], integrator_and_pole(f, 1e6, 3e6))


def piecewise_loop(f, points):
    """Loop gain through (frequency, dB, degrees) points, straight lines against log frequency."""
    x = np.log10(f)
    nodes = np.log10([point[0] for point in points])
    magnitude = np.interp(x, nodes, [point[1] for point in points])
    phase = np.interp(x, nodes, [point[2] for point in points])
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_worst_crossing_in_either_order():
    f = np.logspace(0, 8, 801)
    # crossings at 1e3, 1e5 and 1e7 Hz, where the phase is set by the points
    shape = [(1, 20), (1e3, 0), (1e4, -20), (1e5, 0), (1e6, 20), (1e7, 0), (1e8, -20)]
    early = [(frequency, db, phase) for (frequency, db), phase in zip(shape, [0, -150, -150, -100, -100, -120, -120])]
    late = [(frequency, db, phase) for (frequency, db), phase in zip(shape, [0, -120, -120, -100, -100, -150, -150])]
    margin, at = measure.phase_margin(f, piecewise_loop(f, early))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert at == pytest.approx(1e3, rel=1e-6)
    margin, at = measure.phase_margin(f, piecewise_loop(f, late))
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert at == pytest.approx(1e7, rel=1e-6)


def test_worst_case_in_both_orders():
    assert measure.worst_case({"node 1": 72.0, "node 2": 64.5}) == ("node 2", 64.5)
    assert measure.worst_case({"node 2": 64.5, "node 1": 72.0}) == ("node 2", 64.5)
    assert measure.worst_case({"node 1": 61.0, "node 2": 64.5}) == ("node 1", 61.0)


def test_worst_case_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.worst_case({})
    with pytest.raises(MeasureError):
        measure.worst_case({"node 1": 70.0, "node 2": float("nan")})


# peaking

def second_order(f, f0, q):
    s = 1j * f / f0
    return 1 / (s * s + s / q + 1)


def test_peaking_of_known_resonance():
    f = np.logspace(3, 9, 6001)
    q = 2.0
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert measure.peaking_db(f, 0.5 * second_order(f, 4e6, q)) == pytest.approx(expected, abs=0.01)
    assert measure.peaking_db(f, second_order(f, 4e6, 0.5)) == pytest.approx(0.0, abs=1e-9)


def test_peaking_of_zero_response_fails():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        measure.peaking_db(f, np.zeros_like(f))


# settling of several records

def exponential(t, edge, tau, start, final):
    return np.where(t < edge, start, final + (start - final) * np.exp(-(t - edge) / tau))


def test_latest_settling_in_both_orders():
    t = np.linspace(0, 10e-6, 10001)
    slow = (t, exponential(t, 1e-6, 0.8e-6, 1.8, 0.9))
    fast = (t, exponential(t, 1e-6, 0.2e-6, 0.0, 0.63))
    for records in ({"vbn": fast, "node 2": slow}, {"node 2": slow, "vbn": fast}):
        settle, name = measure.latest_settling(records, 1e-6)
        assert name == "node 2"
        # 0.9 V left to fall to within 9 mV of 0.9 V
        assert settle == pytest.approx(0.8e-6 * math.log(100), rel=0.01)


def test_latest_settling_of_nothing_or_unsettled_fails():
    t = np.linspace(0, 10e-6, 10001)
    with pytest.raises(MeasureError):
        measure.latest_settling({}, 1e-6)
    ringing = 0.9 + 0.1 * np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(MeasureError):
        measure.latest_settling({"node 1": (t, ringing)}, 1e-6)


# loop break in the netlist

SENSE = """* cmfb stand-in
.subckt cmfb xp xn refp refn vbn vdd vss
XM1 sum xp tailp vss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM3 sum xn tailn vss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1
XM11 xp gate vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1
XC1 xp xn sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
.ends
.subckt other xp xn vss
XM1 a xp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_open_sense_gates_moves_only_sense_gates():
    text = stab.open_sense_gates(SENSE + SENSE.replace("* cmfb stand-in", "* second copy"))
    cells = stab.subcircuits(text)
    cards = {stab.split_card(card)[0]: stab.split_card(card)[1] for card in cells["cmfb"][1]}
    assert cards["xm1"] == ["sum", "stab_gate_p", "tailp", "vss"]
    assert cards["xm3"] == ["sum", "stab_gate_n", "tailn", "vss"]
    assert cards["xm11"] == ["xp", "gate", "vdd", "vdd"]
    assert cards["xc1"] == ["xp", "xn"]
    assert cells["other"][1] == ["xm1 a xp vss vss sky130_fd_pr__nfet_01v8 l=1 w=1"]
    assert text.count("vstabp stab_gate_p xp dc 0 ac 0") == 2
    assert text.count("istabn 0 stab_gate_n dc 0 ac 0") == 2
    assert "as='int((nf+2)/2) * W/nf * 0.29'" in text


def test_open_sense_gates_without_sense_device_fails():
    with pytest.raises(BenchError):
        stab.open_sense_gates(SENSE.replace("XM3 sum xn", "XM3 sum refn"))
    with pytest.raises(BenchError):
        stab.open_sense_gates(SENSE.replace(".subckt cmfb", ".subckt dda"))


CORE = """.subckt gm_cell inp inn outp outn refp refn vbn vdd vss
xeltp inp inn outp outn vbn vdd vss eltp
xcmfb outp outn refp refn vbn vdd vss cmfb
.ends
.subckt eltp inp inn outp outn vbn vdd vss
XM2 drain2 mid tail1 vss sky130_fd_pr__nfet_01v8_lvt L=11 W=9
.ends
.subckt integrator ap an bp bn xp xn refp refn vbn vdd vss wfloat=65.2
xga ap an xp xn refp refn vbn vdd vss gm_cell
xgb bp bn xn xp vbn vdd vss eltp
.ends
.subckt leeward_core inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd vss
FIRST
SECOND
.ends
"""
NODE1 = "xint1 inp inn outp outn x1p x1n inp inn vbn vdd vss integrator wfloat=65.2"
NODE2 = "xint2 x1p x1n outp outn outp outn inp inn vbn vdd vss integrator wfloat=41.8"
TOP = "xdut inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd 0 leeward_core\n"


def test_loops_found_from_node_nets_in_either_order():
    for first, second in ((NODE1, NODE2), (NODE2, NODE1)):
        text = SENSE + CORE.replace("FIRST", first).replace("SECOND", second) + TOP
        cells = stab.subcircuits(text)
        assert stab.loops_of(text, cells) == [(1, "xdut.xint1.xga.xcmfb"), (2, "xdut.xint2.xga.xcmfb")]
        assert [(path, cell) for path, cell, _ in stab.transconductors(text, cells)] == [
            ("xdut.xint1.xga", "gm_cell"), ("xdut.xint1.xgb", "eltp"),
            ("xdut.xint2.xga", "gm_cell"), ("xdut.xint2.xgb", "eltp")]
        assert stab.midpoint_net(cells, "gm_cell") == "xeltp.mid"
        assert stab.midpoint_net(cells, "eltp") == "mid"


FLAT = """.subckt gm_cell inp inn outp outn refp refn vbn vdd vss
X0 xeltp_drain2 xeltp_mid xeltp_tail1f vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=12
X1 xcmfb_xsum outp xcmfb_tailp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
X2 xcmfb_xsum outn xcmfb_tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
X3 outp xcmfb_refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
X4 xcmfb_xsum outp xcmfb_tailp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
C0 outp vss 0.27f
.ends
"""


def test_extracted_gm_cell_is_broken_at_its_output_gates():
    schematic = stab.subcircuits(SENSE + CORE)
    assert stab.sense_site(schematic) == ("cmfb", ("xp", "xn"))
    core = CORE[CORE.index(".subckt eltp"):]
    text = SENSE + FLAT + core.replace("FIRST", NODE1).replace("SECOND", NODE2) + TOP
    cells = stab.subcircuits(text)
    site = stab.sense_site(cells)
    assert site == ("gm_cell", ("outp", "outn"))

    opened = stab.subcircuits(stab.open_sense_gates(text, site))
    cards = {stab.split_card(card)[0]: stab.split_card(card)[1] for card in opened["gm_cell"][1]}
    assert cards["x1"][1] == "stab_gate_p" and cards["x4"][1] == "stab_gate_p"
    assert cards["x2"][1] == "stab_gate_n"
    assert cards["x3"] == ["outp", "xcmfb_refgate", "vdd", "vdd"]
    assert cards["x0"][1] == "xeltp_mid"

    assert stab.loops_of(text, cells, site) == [(1, "xdut.xint1.xga"), (2, "xdut.xint2.xga")]
    assert stab.midpoint_net(cells, "gm_cell") == "xeltp_mid"


def test_gm_cell_with_neither_cmfb_nor_devices_fails():
    empty = ".subckt gm_cell inp inn outp outn\nxa inp inn outp outn other_amp\n.ends\n"
    with pytest.raises(BenchError):
        stab.sense_site(stab.subcircuits(empty))


def test_loops_without_node_2_fail():
    text = SENSE + CORE.replace("FIRST", NODE1).replace("SECOND", NODE2.replace("outp outn outp outn", "outp outn y y")) + TOP
    with pytest.raises(BenchError):
        stab.loops_of(text, stab.subcircuits(text))


def test_loops_with_crossed_node_fail():
    text = SENSE + CORE.replace("FIRST", NODE1.replace("x1p x1n inp inn", "x1n x1p inp inn")).replace("SECOND", NODE2) + TOP
    with pytest.raises(BenchError):
        stab.loops_of(text, stab.subcircuits(text))


def test_operating_point_at_input_common_mode(tmp_path):
    nodes = {1: ("xdut.x1p", "xdut.x1n"), 2: ("outp", "outn")}
    assert 'echo "operating point: node 2 at $&common2 V"' in stab.operating_control(nodes)
    (tmp_path / "ngspice.log").write_text("operating point: node 1 at 0.898 V\noperating point: node 2 at 0.902 V\n")
    stab.check_operating_point(tmp_path, nodes)
    (tmp_path / "ngspice.log").write_text("operating point: node 1 at 0.898 V\noperating point: node 2 at 0.31 V\n")
    with pytest.raises(BenchError):
        stab.check_operating_point(tmp_path, nodes)
    (tmp_path / "ngspice.log").write_text("operating point: node 1 at 0.898 V\n")
    with pytest.raises(BenchError):
        stab.check_operating_point(tmp_path, nodes)


def test_loads_swapped_in_fixture_deck(tmp_path):
    deck = bench.compose("stab.sp", 4, tmp_path / "header.spice", tmp_path / "cells.spice")
    grounded = stab.with_load(deck, "grounded")
    floating = stab.with_load(deck, "floating")
    disconnected = stab.with_load(deck, "disconnected")
    assert grounded == deck
    assert [line for line in floating.splitlines() if line.startswith("xload")] == \
        ["xload outp outn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"]
    assert not [line for line in disconnected.splitlines() if line.startswith("xload")]
    with pytest.raises(BenchError):
        stab.with_load(disconnected, "floating")


def write_injection_runs(folder, frequency, runs):
    gate, driver, probe, _ = runs
    for name, values in (("node1_voltage.txt", gate), ("node1_current.txt", probe)):
        columns = []
        for side in (values, values):
            columns += [frequency, side.real, side.imag]
        np.savetxt(folder / name, np.column_stack(columns))


def test_loop_gain_sums_both_sides(tmp_path):
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    gm, go, co, cy, cb = 40e-6, 1e-7, 2e-12, 0.5e-12, 0.2e-12
    write_injection_runs(tmp_path, frequency, two_port_runs(go + s * (co + cb), gm - s * cb, -s * cb, s * (cy + cb)))
    check, gain = stab.loop_gain(tmp_path, 1)
    assert np.array_equal(check, frequency)
    assert np.allclose(gain, gm / (go + s * (co + cy)), rtol=1e-6)


def test_loop_gain_of_missing_or_garbled_run_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    write_injection_runs(tmp_path, frequency, two_port_runs(1e-7 + s * 2e-12, 40e-6 + 0 * s, 0 * s, s * 5e-13))
    text = (tmp_path / "node1_current.txt").read_text().splitlines()
    (tmp_path / "node1_current.txt").write_text("\n".join(text[:30] + [text[30].replace("e", "x", 1)] + text[31:]))
    with pytest.raises(MeasureError):
        stab.loop_gain(tmp_path, 1)
    (tmp_path / "node1_current.txt").unlink()
    with pytest.raises(BenchError):
        stab.loop_gain(tmp_path, 1)


# the whole method on a loop whose answer is known

KNOWN_MODELS = """.model nsense nmos level=1 vto=0.4 kp=200u lambda=0.02 cgso=5n cgdo=5n
"""
KNOWN_SENSE = """.subckt cmfb xp xn refp refn vbn vdd vss
m1 sum xp vss vss nsense w=10u l=1u
m3 sum xn vss vss nsense w=10u l=1u
rsum vdd sum 10k
csum sum vss 1p
gp vss xp sum vss 3u
gn vss xn sum vss 3u
.ends
"""
KNOWN_TOP = """vdd vdd 0 1.8
x1 xp xn 0 0 0 vdd 0 cmfb
rp xp 0 200k
rn xn 0 200k
cp xp 0 0.2p
cn xn 0 0.2p
"""


def test_loop_gain_of_known_loop(tmp_path):
    opened = stab.open_sense_gates(KNOWN_SENSE)
    deck = "known loop broken at the sense gates\n" + KNOWN_MODELS + opened + KNOWN_TOP + ".end\n"
    deck = stab.with_control(deck, stab.injection_control([(1, "x1")]))
    run = bench.simulate(deck, tmp_path, "tian")
    frequency, gain = stab.loop_gain(run, 1)

    # The feedback transconductors are unilateral, so driving their control node from a source
    # (DC through 1e15 ohm, AC through 1 F) gives the return ratio exactly.
    reference = KNOWN_SENSE.replace(".subckt cmfb xp xn", ".subckt cmfb xp xn t").replace("sum vss 3u", "t vss 3u")
    reference = reference.replace(".ends", "rt sum t 1e15\n.ends")
    top = KNOWN_TOP.replace("x1 xp xn", "x1 xp xn t") + "ct t drive 1\nvdrive drive 0 dc 0 ac 1\n"
    deck = "known loop broken at its transconductors\n" + KNOWN_MODELS + reference + top + ".end\n"
    deck = stab.with_control(deck, ["ac %s" % stab.SWEEP, "wrdata reference.txt v(x1.sum) v(t)"])
    run = bench.simulate(deck, tmp_path, "reference")
    check, (returned, driven) = stab.complex_columns(run, "reference.txt", 2)
    expected = -returned / driven

    assert np.array_equal(check, frequency)
    assert abs(expected[0]) > 3
    assert np.allclose(gain, expected, rtol=1e-6)
    assert measure.phase_margin(frequency, gain)[0] == pytest.approx(measure.phase_margin(frequency, expected)[0], abs=0.01)


# inner loops

def resonance(f, f0, q):
    s = 1j * f / f0
    return 1 / (1 + s / q + s * s)


def test_peaking_of_known_resonance():
    f = np.logspace(3, 7.3, 4001)
    # Q = 2: 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 6.30 dB at f0 sqrt(1 - 1/(2 Q^2))
    value, name, at = stab.worst_peaking({"ring": (f, resonance(f, 5e6, 2.0))})
    assert value == pytest.approx(6.301, abs=0.01)
    assert name == "ring"
    assert at == pytest.approx(5e6 * math.sqrt(7 / 8), rel=0.005)


def test_worst_peaking_in_both_orders():
    f = np.logspace(3, 7.3, 4001)
    flat = (f, resonance(f, 5e6, 0.5))
    ringing = (f, 3e-5 * resonance(f, 6e6, 1.2))
    for responses in ({"outp": flat, "outn": ringing}, {"outn": ringing, "outp": flat}):
        value, name, at = stab.worst_peaking(responses)
        assert name == "outn"
        assert value == pytest.approx(20 * math.log10(1.2 / math.sqrt(1 - 1 / (4 * 1.2 ** 2))), abs=0.01)
        assert at == pytest.approx(6e6 * math.sqrt(1 - 1 / (2 * 1.2 ** 2)), rel=0.01)


def test_worst_peaking_of_nothing_or_non_finite_fails():
    f = np.logspace(3, 7.3, 401)
    response = resonance(f, 5e6, 2.0)
    with pytest.raises(MeasureError):
        stab.worst_peaking({})
    response[200] = np.nan
    with pytest.raises(MeasureError):
        stab.worst_peaking({"outp": (f, resonance(f, 5e6, 0.5)), "outn": (f, response)})


FLAT_CELLS = Path(__file__).parent / "cases" / "inner_flat.spice"


def test_inner_deck_on_flat_cells():
    text = FLAT_CELLS.read_text()
    cells = stab.subcircuits(text)
    found = stab.transconductors(text, cells)
    assert [(path, cell) for path, cell, _ in found] == [
        ("xdut.xint1.xga", "gm_cell"), ("xdut.xint1.xgb", "eltp"),
        ("xdut.xint2.xga", "gm_cell"), ("xdut.xint2.xgb", "eltp")]
    assert stab.midpoint_net(cells, "gm_cell") == "xeltp_mid"
    assert stab.midpoint_net(cells, "eltp") == "mid"

    deck = stab.inner_deck("title\n.param code=3\n.end\n", found, cells)
    lines = deck.splitlines()
    # node 1's gm_cell takes its reference on its own inputs, node 2's on the quiet common mode
    assert "xinner1 inp inn inner1p inner1n inp inn vbn vbt0 vbt1 vbt2 vdd 0 gm_cell" in lines
    assert "xinner3 inp inn inner3p inner3n cm cm vbn vbt0 vbt1 vbt2 vdd 0 gm_cell" in lines
    assert "xinner2 inp inn inner2p inner2n vbn vbt0 vbt1 vbt2 vdd 0 eltp" in lines
    assert "vinner4n inner4n ocm 0" in lines
    mid = [line for line in lines if line.startswith("wrdata inner_mid.txt")]
    assert mid == ["wrdata inner_mid.txt v(inp) v(inn) v(xinner1.xeltp_mid) v(xinner2.mid) "
                   "v(xinner3.xeltp_mid) v(xinner4.mid)"]
    assert deck.rstrip().endswith(".end")


def test_inner_lookup_without_midpoint_or_with_a_lost_copy_fails():
    text = FLAT_CELLS.read_text()
    with pytest.raises(BenchError):
        stab.midpoint_net(stab.subcircuits(text.replace("xeltp_mid", "xeltp_node")), "gm_cell")
    with pytest.raises(BenchError):
        stab.midpoint_net(stab.subcircuits(text.replace(
            "X3 outp inn tail2f", "X3 outp x1_mid tail2f")), "eltp")
    lost = text.replace("xgb bp bn xn xp vbn vbt0 vbt1 vbt2 vdd vss eltp", "xgb bp bn xn xp vbn vbt0 vbt1 vbt2 vdd vss other")
    with pytest.raises(BenchError):
        stab.transconductors(lost, stab.subcircuits(lost))


def write_inner_runs(folder, frequency, inputs, currents, common, midpoints):
    for name, vectors in (("inner_gm.txt", inputs + currents), ("inner_mid.txt", common + midpoints)):
        columns = []
        for vector in vectors:
            columns += [frequency, vector.real, vector.imag]
        np.savetxt(folder / name, np.column_stack(columns))


def test_inner_responses_divide_by_the_input(tmp_path):
    frequency = np.logspace(3, 7.3, 201)
    found = [("xdut.xint1.xga", "gm_cell", {}), ("xdut.xint1.xgb", "eltp", {})]
    drive = 0.5 * resonance(frequency, 30e6, 0.7)
    gm = 20e-6 * resonance(frequency, 6e6, 2.0)
    inputs = [drive, -drive]
    currents = [gm * 2 * drive, -gm * 2 * drive, 0.9 * gm * 2 * drive, -gm * 2 * drive]
    common = 0.8 * resonance(frequency, 20e6, 0.7)
    midpoints = [common, common * resonance(frequency, 2e6, 1.5)]
    write_inner_runs(tmp_path, frequency, inputs, currents, [common, common], midpoints)
    responses = stab.inner_responses(tmp_path, found, 7)
    assert np.allclose(responses[("xdut.xint1.xga", "mirror loop on outp", 7)][1], gm)
    assert np.allclose(responses[("xdut.xint1.xgb", "mirror loop on outp", 7)][1], 0.9 * gm)
    assert np.allclose(responses[("xdut.xint1.xga", "midpoint loop", 7)][1], 1)
    assert np.allclose(responses[("xdut.xint1.xgb", "midpoint loop", 7)][1], resonance(frequency, 2e6, 1.5))
    value, name, _ = stab.worst_peaking(responses)
    assert name[1].startswith("mirror loop") and value == pytest.approx(6.301, abs=0.02)


def test_inner_responses_of_garbled_or_missing_run_fail(tmp_path):
    frequency = np.logspace(3, 7.3, 201)
    found = [("xdut.xint1.xga", "gm_cell", {})]
    drive = np.full(frequency.shape, 0.5, dtype=complex)
    write_inner_runs(tmp_path, frequency, [drive, -drive], [drive * 1e-5, -drive * 1e-5], [drive, drive], [drive])
    text = (tmp_path / "inner_gm.txt").read_text().splitlines()
    (tmp_path / "inner_gm.txt").write_text("\n".join(text[:50] + [text[50][:40]] + text[51:]))
    with pytest.raises(MeasureError):
        stab.inner_responses(tmp_path, found, 0)
    (tmp_path / "inner_mid.txt").unlink()
    with pytest.raises((BenchError, MeasureError)):
        stab.inner_responses(tmp_path, found, 0)
