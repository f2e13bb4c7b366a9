"""Model bench: block sweeps at the corner, the fitted model, and the extracted filter's THD."""

import math
import os
import re
import sys

from leeward import bench, measure
from leeward.bench import BenchError, MeasureError
from leeward.model import Filter, ModelError, Transconductor, fit_noise, fit_transconductor

DEGREE = 11
FIT_LIMIT = 0.6
THD_AMPLITUDE = 0.15
AMPLITUDES = [0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3, 0.35, 0.4, 0.45, 0.5]
CAP_FREQUENCY = 100e3

STAGE = re.compile(r"^x(int[12])\s.*\bintegrator\s+wfloat=(\S+)\s+wground=(\S+)\s*$", re.IGNORECASE)
SOURCE = re.compile(r"^(rs[pn])\s+s[pn]\s+in[pn]\s+(\S+)\s*$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
LOAD = re.compile(r"^xloadp\s+outp\s+0\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$", re.IGNORECASE)
INTEGRATOR_CAPS = [
    "xcfp xp xn sky130_fd_pr__cap_mim_m3_1 w={wfloat} l={wfloat}",
    "xcfn xn xp sky130_fd_pr__cap_mim_m3_1 w={wfloat} l={wfloat}",
    "xcgp xp vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}",
    "xcgn xn vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}",
]


# Capacitors of the netlist

def capacitor_sizes(root=bench.ROOT):
    """MIM sides (um) of each node's floating and grounded capacitors and of the ADC load."""
    integrator = (root / "netlist" / "integrator.spice").read_text().lower().splitlines()
    lines = [" ".join(line.split()) for line in integrator]
    for expected in INTEGRATOR_CAPS:
        if expected not in lines:
            raise BenchError("integrator.spice no longer holds '%s', so the node capacitances are unknown" % expected)
    if sum(1 for line in lines if "cap_mim" in line) != len(INTEGRATOR_CAPS):
        raise BenchError("integrator.spice holds capacitors that the model does not know")

    stages = {}
    for line in (root / "netlist" / "leeward_core.spice").read_text().splitlines():
        match = STAGE.match(line.strip())
        if match:
            stages[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)))
    loads = [LOAD.match(line.strip()) for line in (root / "benches" / "core_fixture.inc").read_text().splitlines()]
    loads = [match for match in loads if match]
    if set(stages) != {"int1", "int2"} or len(loads) != 1:
        raise BenchError("leeward_core.spice or core_fixture.inc no longer shows the two stages and the load")
    width, length = float(loads[0].group(1)), float(loads[0].group(2))
    if width != length:
        raise BenchError("the load capacitor is not square")
    return {"float1": stages["int1"][0], "ground1": stages["int1"][1],
            "float2": stages["int2"][0], "ground2": stages["int2"][1], "load": width}


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (1k, 2.5meg, 31.6)."""
    match = NUMBER.match(text)
    if not match:
        raise BenchError("%r is not a SPICE number" % text)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def source_resistance(root=bench.ROOT):
    """Differential source resistance, the sum of the fixture's two input resistors."""
    found = {}
    for line in (root / "benches" / "supply_fixture.inc").read_text().splitlines():
        match = SOURCE.match(line.strip())
        if match:
            name = match.group(1).lower()
            if name in found:
                raise BenchError("supply_fixture.inc holds %s twice" % name)
            found[name] = spice_number(match.group(2))
    if set(found) != {"rsp", "rsn"}:
        raise BenchError("supply_fixture.inc no longer shows the source resistors rsp and rsn")
    if not all(value > 0 for value in found.values()):
        raise BenchError("a source resistor is not positive: %s" % found)
    return found["rsp"] + found["rsn"]


def node_sums(capacitance):
    """Differential C1 and C2 from each MIM's capacitance: two floating, plus grounded/2, plus load/2."""
    c1 = 2 * capacitance["float1"] + capacitance["ground1"] / 2
    c2 = 2 * capacitance["float2"] + capacitance["ground2"] / 2 + capacitance["load"] / 2
    return c1, c2


def node_capacitances(header, folder):
    """Differential C1 and C2 from the kit's MIM at the corner."""
    sizes = capacitor_sizes()
    names = sorted(sizes)
    lines = ["node capacitors of leeward_core at the corner", ".include %s" % header]
    for index, name in enumerate(names):
        side = sizes[name]
        lines.append("vc%d n%d 0 dc 0 ac 1" % (index, index))
        lines.append("xc%d n%d 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (index, index, side, side))
    lines += [".control", "ac dec 10 %g %g" % (CAP_FREQUENCY, 2 * CAP_FREQUENCY)]
    lines += ["let c%d = -imag(i(vc%d))/(2*pi*frequency)" % (index, index) for index in range(len(names))]
    lines += ["wrdata caps.txt %s" % " ".join("c%d" % index for index in range(len(names))), ".endc", ".end"]
    run = bench.simulate("\n".join(lines) + "\n", folder, "capacitors")
    data = bench.record(run, "caps.txt", 3 * len(names))
    value = {name: data[0, 3 * index + 1] for index, name in enumerate(names)}
    again = {name: data[-1, 3 * index + 1] for index, name in enumerate(names)}
    if any(abs(again[name] / value[name] - 1) > 1e-3 for name in names):
        raise BenchError("a MIM capacitance moves with frequency: %s, %s" % (value, again))
    if not all(1e-13 < c < 1e-10 for c in value.values()):
        raise BenchError("a MIM capacitance is out of range: %s" % value)
    return node_sums(value)


# Block sweeps

def block(name, code, header, netlist, folder, temperature, resistance):
    """Transconductor fitted from its DC transfer and .noise at the trim code."""
    run = bench.simulate(bench.compose("model_%s.sp" % name, code, header, netlist), folder, "model_" + name)
    transfer = bench.record(run, "transfer.txt", 4)
    noise = bench.record(run, "noise.txt", 2)
    coefficients, limit = fit_transconductor(transfer[:, 1], transfer[:, 3], DEGREE, FIT_LIMIT)
    gm = coefficients[1]
    white, corner = fit_noise(noise[:, 0], noise[:, 1], gm, resistance, temperature)
    return Transconductor(coefficients, limit, white, corner)


# Bench

def main():
    try:
        header, netlist, folder = bench.environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        resistance = source_resistance()

        corners = bench.corner_by_code(header, netlist, folder)
        code = measure.best_code(corners, bench.TARGET_HZ)
        drawn = block("gm_cell", code, header, netlist, folder, temperature, resistance)
        plain = block("eltp", code, header, netlist, folder, temperature, resistance)
        c1, c2 = node_capacitances(header, folder)

        # gm_cell takes input A of both integrators, eltp input B
        model = Filter(input=drawn, feedback=plain, forward=drawn, damping=plain,
                       c1=c1, c2=c2, source_resistance=resistance, temperature=temperature)
        dr, largest, curve = model.dynamic_range(AMPLITUDES, bench.THD_FREQUENCY)
        predicted = curve[AMPLITUDES.index(THD_AMPLITUDE)]
        if not math.isfinite(predicted):
            raise ModelError("300 mVpp lies outside the fitted range")
        offset = model.output_offset()
        simulated, _ = bench.filter_thd(code, header, netlist, folder)
    except (BenchError, MeasureError, ModelError, KeyError, ValueError) as error:
        print("bench failed: %s" % error, file=sys.stderr)
        return 1

    for amplitude, value in zip(AMPLITUDES, curve):
        print("model at %.0f mVpp: thd %.2f dBc" % (2e3 * amplitude, value))
    for name, transconductor in (("gm_cell", drawn), ("eltp", plain)):
        hd3 = 20 * math.log10(transconductor.harmonic(THD_AMPLITUDE, 3))
        print("%s: gm %.2f uS, hd3 %.2f dBc at 300 mVpp, noise %.1f nV/rtHz white, flicker corner %.1f kHz"
              % (name, transconductor.gm * 1e6, hd3, math.sqrt(transconductor.noise_white) * 1e9,
                 transconductor.flicker_corner / 1e3))
    print("C1 %.3f pF, C2 %.3f pF, transistor fc %.2f kHz at code %d" % (c1 * 1e12, c2 * 1e12, corners[code] / 1e3, code))
    bench.report([
        ("thd_error_db", abs(predicted - simulated)),
        ("thd_model_dbc", predicted),
        ("thd_filter_dbc", simulated),
        ("noise_model_uvrms", model.output_noise() * 1e6),
        ("dr_db", dr),
        ("largest_mvpp", 2e3 * largest),
        ("fc_model_khz", model.corner() / 1e3),
        ("offset_model_mv", abs(offset) * 1e3),
        ("code", code),
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
