"""Command bench stopband: rejection of the filter from 3 to 100 MHz, and of input common mode and supply."""

import math
import sys

import numpy as np

from leeward import bench, measure, stab
from leeward.measure import MeasureError

STOPBAND = (3e6, 100e6)
DATASHEET_BAND = (100e3, 10e6)
SPOT_FREQUENCIES = (2.5e6, 6.3e6)


def gain_db(frequency, response):
    """Frequency and gain in dB of a complex response, checked for a usable record."""
    f = np.asarray(frequency, dtype=float)
    h = np.asarray(response, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2:
        raise MeasureError("response has mismatched or too few points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency axis is not positive and strictly increasing")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    return f, 20 * np.log10(magnitude)


def gain_at(frequency, response, at):
    """Gain in dB at one frequency inside the record, interpolated on a log axis."""
    f, db = gain_db(frequency, response)
    if not f[0] <= at <= f[-1]:
        raise MeasureError("%.4g Hz lies outside the record" % at)
    return float(np.interp(math.log(at), np.log(f), db))


def band_gains(frequency, response, low, high):
    """Frequencies and gains in dB over [low, high], both ends interpolated."""
    f, db = gain_db(frequency, response)
    if not f[0] <= low < high <= f[-1]:
        raise MeasureError("record %.4g..%.4g Hz does not span %.4g..%.4g Hz" % (f[0], f[-1], low, high))
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    return grid, np.interp(np.log(grid), np.log(f), db)


def least_rejection(frequency, response, low, high, reference=None):
    """Smallest rejection in dB over [low, high] and where it falls.

    Rejection is the reference gain (by default the gain at the record's lowest frequency) less
    the gain, so a response that falls away reads positive.
    """
    f, db = band_gains(frequency, response, low, high)
    if reference is None:
        reference = gain_db(frequency, response)[1][0]
    rejection = reference - db
    worst = int(np.argmin(rejection))
    return float(rejection[worst]), float(f[worst])


def differential(run, name):
    frequency, (positive, negative) = stab.complex_columns(run, name, 2)
    return frequency, positive - negative


def stopband(header, netlist, folder):
    code = measure.best_code(bench.corner_by_code(header, netlist, folder), bench.TARGET_HZ)
    run = bench.simulate(bench.compose("stopband.sp", code, header, netlist), folder, "stopband")

    # differential input of 1 V: rejection against the passband gain at 1 kHz
    frequency, signal = differential(run, "differential.txt")
    value, at = least_rejection(frequency, signal, *STOPBAND)
    print("code %d: least stopband rejection at %.3f MHz" % (code, at / 1e6))
    for spot in SPOT_FREQUENCIES:
        print("stopband rejection at %.1f MHz: %.2f dB" % (spot / 1e6, -gain_at(frequency, signal / signal[0], spot)))
    print("stopband_db = %.6g" % value)

    # 1 V of input common mode or of supply ripple against 1 V at the differential output
    for name, figure in (("common.txt", "cm_reject_db"), ("supply.txt", "supply_reject_db")):
        check, leak = differential(run, name)
        if not np.array_equal(check, frequency):
            raise MeasureError("%s has a different frequency axis" % name)
        value, at = least_rejection(frequency, leak, *DATASHEET_BAND, reference=0.0)
        label = figure[:-3].replace("_", " ")
        print("%s: least at %.3f MHz" % (label, at / 1e6))
        for spot in SPOT_FREQUENCIES:
            print("%s at %.1f MHz: %.2f dB" % (label, spot / 1e6, -gain_at(frequency, leak, spot)))
        print("%s = %.6g" % (figure, value))


def main(argv):
    return bench.command(argv, "python3 -m leeward.stopband", stopband)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
