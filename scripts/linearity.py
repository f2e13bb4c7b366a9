#!/usr/bin/env python3
"""THD against amplitude at tt, from the model bench and from the thd bench on transistors."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
AMPLITUDES_MVPP = [100, 200, 300, 400, 500, 600, 800]
MODEL_LINE = re.compile(r"^model at (\d+) mVpp: thd (-?[0-9.]+) dBc$")
FIGURE = re.compile(r"\b(thd_dbc|code)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


def simulate(bench, out, environment=None):
    result = subprocess.run(["signoff", "sim", "signoff/leeward_gm.toml", bench, "--corner", CORNER, "--samples", "0",
                             "-j", "1", "--out", str(out)], cwd=ROOT, env=dict(os.environ, **(environment or {})),
                            capture_output=True, text=True)
    (out.parent / (out.name + ".log")).write_text(result.stdout + result.stderr)
    return result


def model_curve(out):
    """Model THD at each amplitude and the trim code that the model bench chose."""
    result = simulate("model", out / "model")
    log = out / "model" / "spec" / "model" / CORNER / "command.log"
    # the exit status also reflects the rows, so the bench's own log decides
    if not log.is_file():
        raise SystemExit("the model bench failed; see %s.log" % (out / "model"))
    curve, code = {}, None
    for line in log.read_text().splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            curve[int(match.group(1))] = float(match.group(2))
        elif line.startswith("code = "):
            code = int(float(line.split("=")[1]))
    if not curve or code is None:
        raise SystemExit("the model bench printed no THD curve or no code")
    return curve, code


def transistor_thd(amplitude, code, out):
    folder = out / ("thd_%dmvpp" % amplitude)
    result = simulate("thd", folder, {"LEEWARD_CODE": str(code), "LEEWARD_PEAK_MV": str(amplitude / 4)})
    for line in result.stdout.splitlines():
        if line.startswith("thd %s:" % CORNER):
            figures = dict(FIGURE.findall(line))
            if "thd_dbc" in figures and int(float(figures.get("code", -1))) == code:
                return float(figures["thd_dbc"])
    return None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/linearity")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    curve, code = model_curve(out)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        measured = dict(zip(AMPLITUDES_MVPP, pool.map(lambda amplitude: transistor_thd(amplitude, code, out),
                                                      AMPLITUDES_MVPP)))

    lines = ["# THD against amplitude at %s, code %d: written by scripts/linearity.py" % (CORNER, code),
             "amplitude_mvpp,model_dbc,transistors_dbc"]
    misses = []
    for amplitude in sorted(set(curve) | set(measured)):
        model = curve.get(amplitude)
        transistors = measured.get(amplitude)
        if amplitude in measured and transistors is None:
            misses.append("the thd bench failed at %d mVpp" % amplitude)
        lines.append("%d,%s,%s" % (amplitude, "" if model is None else "%.2f" % model,
                                   "" if transistors is None else "%.2f" % transistors))
    (out / "linearity.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for miss in misses:
        print("miss: " + miss)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
