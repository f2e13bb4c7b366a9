#!/usr/bin/env python3
"""Datasheet plots from a finished `make test` and `make linearity`, and the ELTP schematic."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from leeward import bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
CODE = re.compile(r"^code (\d+): least stopband rejection", re.MULTILINE)


class PlotError(RuntimeError):
    pass


def best_code_response(folder):
    """Differential AC response, 1 kHz to 100 MHz, at the code that the stopband bench picked."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError("%s is missing; run make test first" % log)
    found = CODE.findall(log.read_text())
    if len(found) != 1:
        raise PlotError("%s does not name one trim code" % log)
    data = np.loadtxt(folder / "stopband" / "differential.txt")
    outp, outn = data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]
    return int(found[0]), data[:, 0], outp - outn


def frequency_response(signoff, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        code, frequency, gain = best_code_response(signoff / "spec" / "stopband" / corner)
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label="%s, code %d" % (corner, code))
    axes.axhline(-3.01, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.axhline(-40, color="grey", linewidth=0.6, linestyle="--")
    axes.set_ylim(-90, 3)
    axes.set_title("Frequency response at the best trim code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "frequency_response.png", dpi=110)


def linearity(csv, out):
    if not csv.is_file():
        raise PlotError("%s is missing; run make linearity first" % csv)
    rows = [line.split(",") for line in csv.read_text().splitlines()[2:] if line.strip()]
    model = [(float(a), float(m)) for a, m, _ in rows if m]
    transistors = [(float(a), float(t)) for a, _, t in rows if t]
    if len(model) < 2 or len(transistors) < 2:
        raise PlotError("%s holds too few points" % csv)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(*zip(*model), "-", label="model")
    axes.plot(*zip(*transistors), "o", label="transistors, extracted gm_cell and eltp")
    axes.axhline(-40, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("input amplitude (mVpp differential)")
    axes.set_ylabel("THD at 50 kHz (dBc)")
    axes.set_title("THD against amplitude at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "thd_amplitude.png", dpi=110)


def wake(signoff, out):
    path = signoff / "spec" / "wake" / "tt" / "wake" / "wake.txt"
    if not path.is_file():
        raise PlotError("%s is missing; run make test first" % path)
    data = np.loadtxt(path)
    time, vout, ready = (data[:, 0] - bench.EN_AT) * 1e6, data[:, 1] * 1e3, data[:, 5]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=[3, 1])
    top.plot(time, vout)
    top.set_ylabel("output (mV differential)")
    top.set_title("Wake-up at tt, 100 mV differential input")
    top.grid(True, linewidth=0.3)
    bottom.plot(time, ready, color="tab:orange")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time after en rises (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake_up.png", dpi=110)


def schematic(out):
    import cairosvg

    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "eltp.svg"
        command = ["xschem", "-n", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory; set dark_colorscheme 0", "--command",
                   "xschem zoom_full; xschem print svg %s; exit" % svg, "cells/eltp.sch"]
        subprocess.run(command, cwd=ROOT, capture_output=True, check=False)
        if not svg.is_file() or svg.stat().st_size == 0:
            raise PlotError("xschem wrote no SVG of the ELTP")
        cairosvg.svg2png(url=str(svg), write_to=str(out / "eltp_schematic.png"), output_width=1600,
                         background_color="white")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/leeward_gm")
    parser.add_argument("--linearity", default="build/linearity/linearity.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    try:
        frequency_response(ROOT / args.signoff, out)
        linearity(ROOT / args.linearity, out)
        wake(ROOT / args.signoff, out)
        schematic(out)
    except (PlotError, OSError, ValueError) as error:
        print("plots failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
