"""Command benches that run at the corner's best trim code.

Run from the project root by the sign-off tool, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. Each bench prints its figures as `name = value` lines and nothing else with '='.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from leeward import measure, post
from leeward.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TARGET_HZ = 250e3
MID_CODE = 4
CODES = range(8)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CODE_PARAM = re.compile(r"^\.param\s+code\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
CODE_LIST = re.compile(r"^set codes = \(.*\)\s*$", re.MULTILINE)
ERROR = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*no convergence|.*too many iterations)", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off tool: %s unset" % ", ".join(missing))
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError("%s does not exist" % path)
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def expand(path, seen=()):
    """Text of a deck or include file with every relative .include inlined."""
    path = path.resolve()
    if path in seen:
        raise BenchError("%s includes itself" % path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = path.parent / target
            if not target.is_file():
                raise BenchError("%s includes %s, which does not exist" % (path, target))
            lines.append("* from %s" % target.name)
            lines.extend(expand(target, seen + (path,)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def compose(template, code, header, netlist):
    """Deck for one code: the template's title, the corner header and cells, then its body."""
    text = expand(BENCHES / template)
    title, body = text.split("\n", 1)
    if len(CODE_PARAM.findall(body)) != 1:
        raise BenchError("%s must set the trim code once, on a line of its own" % template)
    body = CODE_PARAM.sub(".param code=%d" % code, body)
    return "%s\n.include %s\n.include %s\n%s" % (title, header, netlist, body)


def set_param(deck, name, value):
    """Deck with its one `.param NAME=...` line set to value."""
    pattern = re.compile(r"^\.param\s+%s\s*=\s*\S+\s*$" % re.escape(name), re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(deck)) != 1:
        raise BenchError("the deck must set %s once, on a line of its own" % name)
    return pattern.sub(".param %s=%.9g" % (name, value), deck)


PAUSE = re.compile(r"^\d+ : condition met: stop\b")


def log_lines(text):
    """Lines of an ngspice log without the status that each planned pause prints.

    At a pause ngspice prints a status, and on the first pause of the wake and func decks it reads
    as too many iterations although the run goes on to the figures of a run without pauses.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    kept = []
    for index, line in enumerate(lines):
        if line.startswith("doAnalyses:") and index and PAUSE.match(lines[index - 1]):
            continue
        kept.append(line)
    return kept


def simulate(deck, folder, name):
    """Run one ngspice deck in its own folder and return that folder."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "deck.sp").write_text(deck)
    with open(run / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log_lines(text) if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise BenchError("ngspice failed in %s (exit %d): %s" % (run, result.returncode, "; ".join(errors[:3])))
    return run


def record(run, name, columns, stop=None):
    """Columns of a wrdata file, checked to reach the end of the analysis."""
    path = run / name
    if not path.is_file():
        raise BenchError("%s was not written" % path)
    data = measure.read_columns(path, columns)
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError("%s ends at %.4g s, before %.4g s" % (path, data[-1, 0], stop))
    return data


def compose_codes(template, codes, header, netlist):
    """Deck that runs each of `codes` in turn, for a template whose control loops over its code list."""
    codes = list(codes)
    if not codes or any(code not in CODES for code in codes):
        raise BenchError("codes %s are not trim codes" % codes)
    deck = compose(template, codes[0], header, netlist)
    if len(CODE_LIST.findall(deck)) != 1:
        raise BenchError("%s must set its code list once, on a line of its own" % template)
    return CODE_LIST.sub("set codes = ( %s )" % " ".join(str(code) for code in codes), deck)


def corners_at(codes, header, netlist, folder, template="trim.sp"):
    """Corner frequency at each code from one run of the template, and that run's folder."""
    codes = list(codes)
    name = "%s_codes%s" % (Path(template).stem, "".join(str(code) for code in codes))
    run = simulate(compose_codes(template, codes, header, netlist), folder, name)
    result = {}
    for code in codes:
        data = record(run, "ac_code%d.txt" % code, 3)
        result[code] = measure.corner_frequency(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return result, run


def corner_by_code(header, netlist, folder):
    """Corner frequency at each trim code, from the trim deck's AC response."""
    result, _ = corners_at(CODES, header, netlist, folder)
    measure.check_rising(result)
    return result


def best(header, netlist, folder):
    """The corner's best trim code over all eight."""
    return measure.best_code(corner_by_code(header, netlist, folder), TARGET_HZ)


def quick_code(header, netlist, folder, template="trim.sp"):
    """Best code by measure.search_code, with the corner at each code run and the best code's run folder.

    It runs the template at the mid code, then at the code predicted from it and that code's
    neighbours, which is two runs of four codes in place of eight codes for a bench with samples.
    """
    runs = {}

    def measure_codes(codes):
        corners, run = corners_at(codes, header, netlist, folder, template)
        runs.update(dict.fromkeys(codes, run))
        return corners

    code, corners = measure.search_code(measure_codes, TARGET_HZ, MID_CODE, CODES)
    return code, corners, runs[code]


def report(figures):
    for name, value in figures:
        print("%s = %.6g" % (name, value))


def trim(header, netlist, folder):
    corners = corner_by_code(header, netlist, folder)
    code = measure.best_code(corners, TARGET_HZ)
    for each in CODES:
        print("code %d: corner %.2f kHz" % (each, corners[each] / 1e3))
    report([("fc_trimmed_khz", corners[code] / 1e3), ("fc_untrimmed_khz", corners[MID_CODE] / 1e3), ("code", code)])


THD_FREQUENCY = 50e3
THD_STOP = 30e-6
THD_PERIODS = 1


def forced_code():
    """Trim code from LEEWARD_CODE, which the code sweep sets; None lets the bench search."""
    text = os.environ.get("LEEWARD_CODE")
    if text is None:
        return None
    if text not in [str(code) for code in CODES]:
        raise BenchError("LEEWARD_CODE is %r, not a trim code" % text)
    return int(text)


def filter_thd(code, header, netlist, folder, peak=None):
    """THD and common-mode excursion of leeward_core at 50 kHz, 300 mVpp unless `peak` (V per side) is given."""
    deck = compose("thd.sp", code, header, netlist)
    if peak is not None:
        deck = set_param(deck, "peak", peak)
    run = simulate(deck, folder, "thd")
    data = record(run, "thd.txt", 4, stop=THD_STOP)

    # last period, after the filter has settled from its start (its slowest pole decays by
    # about 100 dB in the first 10 us)
    start = THD_STOP - THD_PERIODS / THD_FREQUENCY
    value = measure.thd_dbc(data[:, 0], data[:, 1], start, THD_FREQUENCY, THD_PERIODS)
    shift = measure.largest_excursion(data[:, 2], data[:, 3], start, THD_STOP)
    return value, shift


def forced_peak():
    """Peak input per side from LEEWARD_PEAK_MV, which the linearity sweep sets; None keeps 75 mV."""
    text = os.environ.get("LEEWARD_PEAK_MV")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError("LEEWARD_PEAK_MV is %r, not a number" % text) from None
    if not 0 < value <= 400:
        raise BenchError("LEEWARD_PEAK_MV is %g, outside 0 to 400 mV" % value)
    return value / 1e3


def thd(header, netlist, folder):
    code = forced_code()
    if code is None:
        code = best(header, netlist, folder)
    value, shift = filter_thd(code, header, netlist, folder, forced_peak())
    report([("thd_dbc", value), ("cm_shift_mv", shift * 1e3), ("code", code)])


EN_AT = 2.5e-6
WAKE_STOP = 13.5e-6
CLOCK_PERIOD = 100e-9


def wake_figures(data, vdd, en_at=EN_AT, stop=WAKE_STOP):
    """Settling, ready, powered-down and active current from the columns of wake.txt."""
    t, vout, idd, ready = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    # powered down: 20 whole clock periods ending before the edge
    idd_off = measure.mean_over(t, idd, en_at - 20.5 * CLOCK_PERIOD, en_at - 0.5 * CLOCK_PERIOD)

    ready_at = measure.first_rise(t, ready, vdd / 2, en_at)
    if np.any(ready[t > ready_at + 50e-9] < vdd / 2):
        raise MeasureError("ready fell again after it rose")
    measure.check_ready_plan(ready_at, en_at, CLOCK_PERIOD)
    settle, _ = measure.settling_time(t, vout, en_at, band=0.01, final_from=stop - 2e-6)

    # active: 10 clock periods, well after ready
    idd_active = measure.mean_over(t, idd, stop - 1.5e-6, stop - 0.5e-6)
    if stop - 1.5e-6 < ready_at + 0.5e-6:
        raise MeasureError("ready rose at %.3g us, too late for the active current" % (ready_at * 1e6))
    return [("settle_us", settle * 1e6), ("ready_us", (ready_at - en_at) * 1e6),
            ("idd_off_ua", idd_off * 1e6), ("idd_active_ua", idd_active * 1e6)]


def wake(header, netlist, folder, vdd):
    code = best(header, netlist, folder)
    run = simulate(set_param(compose("wake.sp", code, header, netlist), "en_at", EN_AT), folder, "wake")
    report(wake_figures(record(run, "wake.txt", 6, stop=WAKE_STOP), vdd) + [("code", code)])


def offset_from(run, code):
    """Input-referred offset in volts: the output at zero input over the gain at the lowest frequency."""
    output = measure.read_columns(run / ("dc_code%d.txt" % code), 2, least=1)
    if output.shape[0] != 1 or output[0, 0] != 0:
        raise MeasureError("%s does not hold one point at zero input" % (run / ("dc_code%d.txt" % code)))
    response = record(run, "ac_code%d.txt" % code, 3)
    gain = response[0, 1]
    if not gain > 0:
        raise MeasureError("gain at %.4g Hz is %.4g, not positive" % (response[0, 0], gain))
    value = -output[0, 1] / gain
    if not np.isfinite(value):
        raise MeasureError("offset is not finite")
    return float(value)


def offset(header, netlist, folder):
    code, _, run = quick_code(header, netlist, folder, "offset.sp")
    report([("offset_mv", offset_from(run, code) * 1e3), ("code", code)])


def noise(header, netlist, folder):
    code = best(header, netlist, folder)
    post.noise(simulate(compose("noise.sp", code, header, netlist), folder, "noise"))
    report([("code", code)])


def start(header, netlist, folder, vdd):
    code = best(header, netlist, folder)
    post.start(simulate(compose("start.sp", code, header, netlist), folder, "start"), vdd)
    report([("code", code)])


def func(header, netlist, folder, vdd):
    code = best(header, netlist, folder)
    deck = set_param(compose("func.sp", code, header, netlist), "en_at", post.FUNC_EN_AT)
    post.func(simulate(deck, folder, "func"), vdd)
    report([("code", code)])


BENCHES_BY_NAME = {
    "trim": trim,
    "thd": thd,
    "offset": offset,
    "noise": noise,
    "start": start,
    "wake": wake,
    "func": func,
}
WITH_SUPPLY = ("start", "wake", "func")


def command(argv, usage, bench):
    """Entry of a command bench that takes no argument: run `bench` in signoff's environment."""
    if len(argv) != 1:
        print("usage: %s" % usage, file=sys.stderr)
        return 2
    try:
        bench(*environment())
    except (BenchError, MeasureError, KeyError, ValueError, OSError) as error:
        print("bench failed: %s" % error, file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES_BY_NAME:
        print("usage: python3 -m leeward.bench %s" % "|".join(BENCHES_BY_NAME), file=sys.stderr)
        return 2
    try:
        header, netlist, folder = environment()
        arguments = (header, netlist, folder)
        if argv[1] in WITH_SUPPLY:
            arguments += (float(os.environ["SIGNOFF_VDD"]),)
        BENCHES_BY_NAME[argv[1]](*arguments)
    except (BenchError, MeasureError, KeyError, ValueError, OSError) as error:
        print("bench failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
