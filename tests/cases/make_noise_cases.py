"""Noise rawfile cases: white noise from two devices, and a copy cut short."""

import math

NAMES = ["frequency", "inoise_spectrum", "onoise_rb", "onoise_rb_thermal", "onoise.m.xa", "onoise.m.xa.id",
         "onoise_spectrum"]
FREQUENCIES = [1e3, 1e4, 1e5, 1e6]

# 50 nV/rtHz from rb and 100 nV/rtHz from xa, flat
DENSITY = {"inoise_spectrum": 111.8034e-9, "onoise_rb": 50e-9, "onoise_rb_thermal": 50e-9,
           "onoise.m.xa": 100e-9, "onoise.m.xa.id": 100e-9, "onoise_spectrum": math.hypot(100e-9, 50e-9)}


def rawfile():
    lines = ["Title: written by tests/cases/make_noise_cases.py", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(NAMES), "No. Points: %d" % len(FREQUENCIES), "Variables:"]
    for index, name in enumerate(NAMES):
        lines.append("\t%d\t%s\t%s" % (index, name, "frequency grid=3" if index == 0 else "voltage-density"))
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCIES):
        lines.append(" %d\t%.15e" % (point, frequency))
        lines.extend("\t%.15e" % DENSITY[name] for name in NAMES[1:])
        lines.append("")
    return lines


def two_devices():
    return "\n".join(rawfile()) + "\n"


def cut_short():
    return "\n".join(rawfile()[:-3]) + "\n"
