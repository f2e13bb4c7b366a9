"""Figures from what a plain bench deck wrote in its run folder: noise and func."""

import os
import sys
from pathlib import Path

import numpy as np

from leeward import measure
from leeward.measure import MeasureError

NOISE_LOW = 1e3
NOISE_HIGH = 1e6
CONTRIBUTORS = 8

TONE = 25e3
RIPPLE = 2.5e6
FUNC_WINDOW = (13e-6, 53e-6)


def noise(folder):
    vectors = measure.read_ascii_raw(folder / "noise.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("noise.raw has no output noise spectrum")
    frequency = vectors["frequency"]
    total = measure.integrated_noise(frequency, vectors["onoise_spectrum"], NOISE_LOW, NOISE_HIGH)

    # a device's total is a vector that no shorter vector name begins
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    shares = {}
    for name in names:
        if any(name[:i] in names for i, letter in enumerate(name) if letter in "._"):
            continue
        shares[name] = measure.integrated_noise(frequency, vectors[name], NOISE_LOW, NOISE_HIGH)
    if not shares:
        raise MeasureError("noise.raw lists no device contributions")
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:CONTRIBUTORS]:
        print("contributor %8.2f uVrms  %s" % (value * 1e6, name[len("onoise"):].lstrip("._")))
    print("noise_uvrms = %.6g" % (total * 1e6))


def func(folder, vdd):
    data = measure.read_columns(folder / "func.txt", 6)
    t, vout, vin, ready = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    start, stop = FUNC_WINDOW
    ready_at = measure.first_rise(t, ready, vdd / 2, 0.0)
    if ready_at > start - 1e-6 or np.any(ready[t > ready_at + 50e-9] < vdd / 2):
        raise MeasureError("ready was not high through the window")
    periods = (stop - start) * TONE
    harmonics = [1, round(RIPPLE / TONE)]
    out_tone, out_ripple = measure.tone_amplitudes(t, vout, start, TONE, periods, harmonics, points=8192)
    in_tone, in_ripple = measure.tone_amplitudes(t, vin, start, TONE, periods, harmonics, points=8192)
    gain = 20 * np.log10(out_tone / in_tone)
    ripple_gain = 20 * np.log10(out_ripple / in_ripple)
    print("gain_db = %.6g" % gain)
    print("reject_db = %.6g" % (gain - ripple_gain))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("noise", "func"):
        print("usage: python3 -m leeward.post noise|func", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        if argv[1] == "noise":
            noise(folder)
        else:
            func(folder, float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError) as error:
        print("post failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
