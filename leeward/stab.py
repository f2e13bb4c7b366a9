"""Command bench stab: common-mode loop gain of each CMFB, broken in place at its sense gates, and Gm
peaking of every transconductor's inner loops."""

import re
import shlex
import sys

import numpy as np

from leeward import bench, measure
from leeward.bench import BenchError
from leeward.measure import MeasureError

# The CMFB is a cell of its own in the schematic. In the extracted gm_cell it is flat, and its
# sense gates are the gm_cell devices whose gates sit on the cell's outputs.
SENSE_SITES = {"schematic": ("cmfb", ("xp", "xn")), "extracted": ("gm_cell", ("outp", "outn"))}
GATE_NETS = ("stab_gate_p", "stab_gate_n")
PROBES = (("vstabp", "istabp"), ("vstabn", "istabn"))

SWEEP = "dec 40 1 1g"
EXTREME_CODES = (0, 7)
INPUT_COMMON_MODE = 0.9
COMMON_MODE_TOLERANCE = 0.05
OPERATING_LINE = re.compile(r"^operating point: node (\d) at (\S+) V$", re.MULTILINE)

# the fixture's ADC load and its two alternatives
LOAD_LINE = re.compile(r"^xload\S*\s+outp|^xload\S*\s+outn", re.IGNORECASE)
LOADS = {
    "grounded": None,
    "floating": ["xload outp outn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"],
    "disconnected": [],
}


# netlist reading

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def split_card(line):
    """Name, nodes and model of an instance or .subckt card, up to its first parameter."""
    try:
        tokens = shlex.split(line, posix=False)
    except ValueError:
        raise BenchError("cannot read the card %r" % line) from None
    head = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        head.append(token)
    if len(head) < 3:
        raise BenchError("card %r has too few nodes" % line)
    return head[0], head[1:-1], head[-1]


def subcircuits(text):
    """Each subcircuit's ports and instance cards, by name; the first definition wins, as in ngspice."""
    found = {}
    current = None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            if current is not None:
                raise BenchError("nested .subckt %r" % line)
            tokens = line.split()
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = (tokens[1], ports, [])
        elif line.startswith(".ends"):
            if current is None:
                raise BenchError(".ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None and line[0] == "x":
            current[2].append(line)
    if current is not None:
        raise BenchError("subcircuit %s has no .ends" % current[0])
    return found


def top_instances(text):
    """Instance cards outside every subcircuit."""
    cards, depth = [], 0
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and line[0] == "x":
            cards.append(line)
    return cards


def instances_of(cells, cell, path, nets, wanted):
    """Every instance of `wanted` below one instance of `cell`, as (path, port to net) pairs.

    Nets are named as ngspice names them at the top level: a port takes its parent's net and an
    inner net is prefixed with the instance path.
    """
    _, cards = cells[cell]
    found = []
    for card in cards:
        name, nodes, model = split_card(card)
        if model not in cells:
            continue
        child_ports = cells[model][0]
        if len(child_ports) != len(nodes):
            raise BenchError("%s in %s has %d nodes, %s has %d ports" % (name, cell, len(nodes), model, len(child_ports)))
        actual = [nets.get(node, "%s.%s" % (path, node)) if node not in ("0", "gnd") else "0" for node in nodes]
        child_nets = dict(zip(child_ports, actual))
        child_path = "%s.%s" % (path, name)
        if model == wanted:
            found.append((child_path, child_nets))
        else:
            found.extend(instances_of(cells, model, child_path, child_nets, wanted))
    return found


def device_under_test(deck, cells, top="leeward_core"):
    """Path and port nets of the deck's one instance of the core."""
    found = []
    for card in top_instances(deck):
        name, nodes, model = split_card(card)
        if model == top:
            found.append((name, dict(zip(cells[top][0], nodes))))
    if len(found) != 1:
        raise BenchError("the deck holds %d instances of %s, one expected" % (len(found), top))
    return found[0]


# loop break

def open_sense_gates(text, site=SENSE_SITES["schematic"]):
    """Copy of a cell netlist with probes between the CMFB's ports and its sense gates.

    Every MOS in every copy of the site's subcircuit whose gate is one of its two sense ports (xp
    and xn of cmfb) gets its gate on a net of its own, and a 0 V probe source runs from the port to
    that net with a 0 A injection source onto it. Both stay at zero until the bench alters them,
    so the loop is closed by default.
    """
    cell, ports = site
    out, inside, moved, copies = [], False, None, 0
    pending = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith(".subckt"):
            inside = line.split()[1] == cell
            moved = {port: 0 for port in ports}
            out.append(raw)
            continue
        if not inside:
            out.append(raw)
            continue
        if line.startswith("+") and pending:
            pending.append(raw)
            continue
        if pending:
            out.append(_move_gate(pending, moved, ports))
            pending = []
        if line.startswith(".ends"):
            if not all(moved.values()):
                raise BenchError("%s has no sense device on %s" % (cell, ", ".join(p for p in moved if not moved[p])))
            for side, port in enumerate(ports):
                voltage, current = PROBES[side]
                out.append("%s %s %s dc 0 ac 0" % (voltage, GATE_NETS[side], port))
                out.append("%s 0 %s dc 0 ac 0" % (current, GATE_NETS[side]))
            copies += 1
            inside = False
            out.append(raw)
        elif line[:1] in ("m", "x"):
            pending = [raw]
        else:
            out.append(raw)
    if copies == 0:
        raise BenchError("the netlist has no %s subcircuit" % cell)
    return "\n".join(out) + "\n"


def _move_gate(physical, moved, ports):
    card = " ".join(physical[:1] + [line.strip()[1:] for line in physical[1:]])
    name, nodes, model = split_card(card.lower())
    is_mos = len(nodes) == 4 and (name[0] == "m" or "fet" in model)
    if not is_mos or nodes[1] not in ports:
        return "\n".join(physical)
    if any(net in nodes for net in GATE_NETS):
        raise BenchError("%s already uses a probe net" % name)
    port = nodes[1]
    moved[port] += 1
    tokens = card.split()
    if tokens[2].lower() != port:
        raise BenchError("cannot find the gate of %s on its card" % name)
    tokens[2] = GATE_NETS[ports.index(port)]
    return " ".join(tokens)


# decks

def with_load(deck, load):
    """The deck with the fixture's grounded ADC load swapped for another."""
    lines = deck.splitlines()
    found = [i for i, line in enumerate(lines) if LOAD_LINE.match(line.strip())]
    if len(found) != 2:
        raise BenchError("the fixture has %d ADC load lines, two expected" % len(found))
    if LOADS[load] is None:
        return deck
    kept = [line for i, line in enumerate(lines) if i not in found]
    at = found[0]
    return "\n".join(kept[:at] + LOADS[load] + kept[at:]) + "\n"


def with_control(deck, control):
    body = deck.rstrip()
    if not body.lower().endswith(".end"):
        raise BenchError("stab deck does not end with .end")
    return body[:-4].rstrip() + "\n\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def operating_control(nodes):
    """Control lines that print each node's common mode at the operating point."""
    lines = ["op"]
    for node, (positive, negative) in sorted(nodes.items()):
        lines += ["let common%d = (v(%s) + v(%s)) / 2" % (node, positive, negative),
                  'echo "operating point: node %d at $&common%d V"' % (node, node)]
    return lines


def check_operating_point(run, nodes):
    """Fail unless every node's common mode sits at the input common mode."""
    found = {int(node): float(value) for node, value in OPERATING_LINE.findall((run / "ngspice.log").read_text())}
    if sorted(found) != sorted(nodes):
        raise BenchError("%s: the operating point was not printed for every node" % run)
    for node, value in sorted(found.items()):
        if abs(value - INPUT_COMMON_MODE) > COMMON_MODE_TOLERANCE:
            raise BenchError("%s: node %d sits at %.3f V, away from the %.2f V input common mode"
                             % (run, node, value, INPUT_COMMON_MODE))


def injection_control(loops):
    """Control lines: one voltage run and one current run for each loop, the others at zero."""
    lines = []
    for node, path in loops:
        voltages = ["@v.%s.%s[acmag]" % (path, voltage) for voltage, _ in PROBES]
        currents = ["@i.%s.%s[acmag]" % (path, current) for _, current in PROBES]
        gates = " ".join("v(%s.%s)" % (path, net) for net in GATE_NETS)
        branches = " ".join("i(v.%s.%s)" % (path, voltage) for voltage, _ in PROBES)
        lines += ["alter %s = 1" % name for name in voltages]
        lines += ["ac %s" % SWEEP, "wrdata node%d_voltage.txt %s" % (node, gates)]
        lines += ["alter %s = 0" % name for name in voltages]
        lines += ["alter %s = 1" % name for name in currents]
        lines += ["ac %s" % SWEEP, "wrdata node%d_current.txt %s" % (node, branches)]
        lines += ["alter %s = 0" % name for name in currents]
    return lines


def complex_columns(run, name, count):
    """Frequency and `count` complex vectors of an AC wrdata file."""
    data = bench.record(run, name, 3 * count)
    frequency = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 3 * k], frequency):
            raise MeasureError("%s: vector %d has a different frequency axis" % (name, k + 1))
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def loop_gain(run, node):
    """Common-mode loop gain of one node from its two runs, with the same injection on both sides."""
    frequency, gates = complex_columns(run, "node%d_voltage.txt" % node, 2)
    check, probes = complex_columns(run, "node%d_current.txt" % node, 2)
    if not np.array_equal(check, frequency):
        raise MeasureError("node %d: the two runs have different frequency axes" % node)

    # Both sides get the same injection and the sense pair reads only the sum of its gates, so
    # the sums give the common-mode loop with the differential path left closed.
    gate = gates[0] + gates[1]
    driver = gate - 2
    probe = probes[0] + probes[1]
    return frequency, measure.double_injection(gate, driver, probe, np.full_like(probe, 2))


# bench

def node_nets(deck, cells):
    """Top-level names of the positive and negative net of node 1 and node 2."""
    dut, nets = device_under_test(deck, cells)
    return {1: ("%s.x1p" % dut, "%s.x1n" % dut), 2: (nets["outp"], nets["outn"])}


def sense_site(cells):
    """Where the CMFB's sense gates are: its own cell in gm_cell's schematic, or the flat gm_cell."""
    if "gm_cell" not in cells:
        return SENSE_SITES["schematic"]
    models = [split_card(card)[2] for card in cells["gm_cell"][1]]
    if SENSE_SITES["schematic"][0] in models:
        return SENSE_SITES["schematic"]
    if any("fet" in model for model in models):
        return SENSE_SITES["extracted"]
    raise BenchError("gm_cell holds neither a cmfb nor devices of its own")


def loops_of(deck, cells, site=SENSE_SITES["schematic"]):
    """Path of the CMFB on node 1 and on node 2, found from the nets its sense ports reach."""
    cell, (sense_p, sense_n) = site
    dut, nets = device_under_test(deck, cells)
    found = instances_of(cells, "leeward_core", dut, nets, cell)
    loops = []
    for node, (positive, negative) in sorted(node_nets(deck, cells).items()):
        paths = [path for path, ports in found if ports[sense_p] == positive and ports[sense_n] == negative]
        if len(paths) != 1:
            raise BenchError("node %d has %d CMFBs, one expected" % (node, len(paths)))
        loops.append((node, paths[0]))
    return loops


# inner loops

# Every transconductor of the core is copied into a deck of its own with its outputs held at the
# common mode, so the sense sources read its Gm. Its mirror loop shows on both outputs and its
# midpoint loop on the midpoint, which is mid in eltp, xeltp.mid in the schematic gm_cell and
# xeltp_mid where the cell is extracted flat.
TRANSCONDUCTORS = {"gm_cell": 2, "eltp": 2}
MIDPOINT = re.compile(r"^(\S+_)?mid$")
SHARED_PORTS = ("vbn", "vbt0", "vbt1", "vbt2", "vdd")
INNER_SWEEP = "dec 40 1k 20meg"


def transconductors(deck, cells):
    """Path, cell and port nets of every gm_cell and plain eltp in the core, by path."""
    dut, nets = device_under_test(deck, cells)
    found = []
    for cell in TRANSCONDUCTORS:
        if cell in cells:
            found += [(path, cell, ports) for path, ports in instances_of(cells, "leeward_core", dut, nets, cell)]

    # the eltp inside a schematic gm_cell belongs to that gm_cell
    outer = [path + "." for path, cell, _ in found if cell == "gm_cell"]
    found = [item for item in found if not any(item[0].startswith(prefix) for prefix in outer)]
    for cell, count in TRANSCONDUCTORS.items():
        seen = sum(1 for item in found if item[1] == cell)
        if seen != count:
            raise BenchError("the core holds %d copies of %s, %d expected" % (seen, cell, count))
    return sorted(found, key=lambda item: item[0])


def _midpoints(cells, cell):
    ports, cards = cells[cell]
    found = set()
    for card in cards:
        name, nodes, model = split_card(card)
        if model in cells:
            found.update("%s.%s" % (name, net) for net in _midpoints(cells, model))
        else:
            found.update(node for node in nodes if MIDPOINT.match(node) and node not in ports)
    return found


def midpoint_net(cells, cell):
    """The one midpoint net below an instance of a transconductor cell, as ngspice names it."""
    found = sorted(_midpoints(cells, cell))
    if len(found) != 1:
        raise BenchError("%s has %d midpoint nets (%s), one expected" % (cell, len(found), ", ".join(found)))
    return found[0]


def standalone_net(port, ports, index):
    """Net of the inner-loop deck that takes one port of the index-th transconductor."""
    if port in ("inp", "inn"):
        return port
    if port in ("outp", "outn"):
        return "inner%d%s" % (index, port[-1])
    if port == "vss":
        return "0"
    if port in SHARED_PORTS:
        return port
    # a reference port follows the input it is tied to in the core, or sits at the common mode
    for side in ("inp", "inn"):
        if ports[port] == ports[side]:
            return side
    return "cm"


def inner_deck(template, found, cells):
    """The inner-loop deck with the transconductors, their sense sources and the two AC runs."""
    devices, currents, midpoints = [], [], []
    for index, (_, cell, ports) in enumerate(found, 1):
        nodes = [standalone_net(port, ports, index) for port in cells[cell][0]]
        devices.append("xinner%d %s %s" % (index, " ".join(nodes), cell))
        for side in "pn":
            devices.append("vinner%d%s inner%d%s ocm 0" % (index, side, index, side))
            currents.append("i(vinner%d%s)" % (index, side))
        midpoints.append("v(xinner%d.%s)" % (index, midpoint_net(cells, cell)))
    control = ["alter @vsp[acmag] = 0.5", "alter @vsn[acmag] = 0.5", "alter @vsn[acphase] = 180",
               "ac %s" % INNER_SWEEP, "wrdata inner_gm.txt v(inp) v(inn) %s" % " ".join(currents),
               "alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vcm[acmag] = 1",
               "ac %s" % INNER_SWEEP, "wrdata inner_mid.txt v(inp) v(inn) %s" % " ".join(midpoints)]
    body = template.rstrip()
    if not body.lower().endswith(".end"):
        raise BenchError("inner-loop deck does not end with .end")
    return with_control(body[:-4].rstrip() + "\n\n" + "\n".join(devices) + "\n.end\n", control)


def inner_responses(run, found, code):
    """Each transconductor's Gm on both outputs and its midpoint against the input common mode."""
    count = len(found)
    frequency, gm = complex_columns(run, "inner_gm.txt", 2 + 2 * count)
    check, mid = complex_columns(run, "inner_mid.txt", 2 + count)
    if not np.array_equal(check, frequency):
        raise MeasureError("the two inner-loop runs have different frequency axes")
    differential = gm[0] - gm[1]
    common = (mid[0] + mid[1]) / 2
    responses = {}
    for index, (path, _, _) in enumerate(found):
        responses[(path, "mirror loop on outp", code)] = (frequency, gm[2 + 2 * index] / differential)
        responses[(path, "mirror loop on outn", code)] = (frequency, gm[3 + 2 * index] / differential)
        responses[(path, "midpoint loop", code)] = (frequency, mid[2 + index] / common)
    return responses


def worst_peaking(responses):
    """Largest peaking over named responses (name to frequency and response), its name and where."""
    if not responses:
        raise MeasureError("no response was measured")
    figures = {name: measure.peaking_db(frequency, response) for name, (frequency, response) in responses.items()}
    name = max(figures, key=lambda key: figures[key])
    frequency, response = responses[name]
    return figures[name], name, float(frequency[np.argmax(np.abs(response))])


def inner_loops(header, netlist, folder, codes, core, cells):
    """Worst peaking of the inner loops over the core's transconductors at the given codes."""
    found = transconductors(core, cells)
    responses = {}
    for code in codes:
        deck = inner_deck(bench.compose("stab_inner.sp", code, header, netlist), found, cells)
        run = bench.simulate(deck, folder, "inner_code%d" % code)
        responses.update(inner_responses(run, found, code))
    for (path, loop, code), (frequency, response) in sorted(responses.items()):
        print("%s, %s, code %d: peaking %.3f dB" % (path, loop, code, measure.peaking_db(frequency, response)))
    value, (path, loop, code), at = worst_peaking(responses)
    print("worst inner loop: %s, %s, code %d, at %.3f MHz" % (path, loop, code, at / 1e6))
    print("inner_peaking_db = %.6g" % value)


def stab(header, netlist, folder):
    cells_text = netlist.read_text()
    site = sense_site(subcircuits(cells_text))
    opened = folder / "cells_stab.spice"
    opened.write_text(open_sense_gates(cells_text, site))
    print("loops broken at the sense gates in %s" % site[0])

    best = measure.best_code(bench.corner_by_code(header, netlist, folder), bench.TARGET_HZ)
    codes = sorted(set(EXTREME_CODES) | {best})

    template = bench.compose("stab.sp", best, header, opened)
    cells = subcircuits(cells_text + template)
    loops = loops_of(template, cells, site)
    nodes = node_nets(template, cells)

    margins, crossings = {}, {}
    for load in LOADS:
        for code in codes:
            deck = with_load(bench.compose("stab.sp", code, header, opened), load)
            deck = with_control(deck, operating_control(nodes) + injection_control(loops))
            run = bench.simulate(deck, folder, "stab_%s_code%d" % (load, code))
            check_operating_point(run, nodes)
            for node, _ in loops:
                frequency, gain = loop_gain(run, node)
                case = "node %d, load %s, code %d" % (node, load, code)
                margins[case], crossings[case] = measure.phase_margin(frequency, gain)
                print("%s: unity gain at %.3f MHz" % (case, crossings[case] / 1e6))
                print("pm_deg = %.6g" % margins[case])

    worst, _ = measure.worst_case(margins)
    print("worst case %s" % worst)
    print("ugf_mhz = %.6g" % (crossings[worst] / 1e6))

    inner_loops(header, netlist, folder, codes, template, cells)


def main(argv):
    return bench.command(argv, "python3 -m leeward.stab", stab)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
