#!/usr/bin/env python3
"""THD and output common-mode shift at every trim code and corner, from the thd bench."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
CODES = range(8)
THD_LIMIT = -30.0
SHIFT_LIMIT = 100.0
FIGURE = re.compile(r"\b(thd_dbc|cm_shift_mv|code)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


def run(corner, code, out):
    folder = out / ("%s_code%d" % (corner, code))
    environment = dict(os.environ, LEEWARD_CODE=str(code))
    result = subprocess.run(["signoff", "sim", "signoff/leeward_gm.toml", "thd", "--corner", corner, "--samples", "0", "-j", "1",
                             "--out", str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (out / ("%s_code%d.log" % (corner, code))).write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("thd %s:" % corner):
            figures = {name: float(value) for name, value in FIGURE.findall(line)}
    if result.returncode != 0 or set(figures) != {"thd_dbc", "cm_shift_mv", "code"} or figures["code"] != code:
        return None
    return figures["thd_dbc"], figures["cm_shift_mv"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    cases = [(corner, code) for corner in CORNERS for code in CODES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case, out), cases)))

    # one row per code, THD and shift per corner
    header = "code  " + "  ".join("%-18s" % corner for corner in CORNERS)
    lines = [header, "      " + "  ".join("%-18s" % "THD dBc / CM mV" for _ in CORNERS)]
    misses = []
    for code in CODES:
        cells = []
        for corner in CORNERS:
            result = results[(corner, code)]
            if result is None:
                cells.append("%-18s" % "run failed")
                misses.append("%s code %d: the run failed" % (corner, code))
                continue
            thd, shift = result
            cells.append("%-18s" % ("%.1f / %.0f" % (thd, shift)))
            if thd > THD_LIMIT or shift > SHIFT_LIMIT:
                misses.append("%s code %d: %.1f dBc, %.0f mV" % (corner, code, thd, shift))
        lines.append("%-4d  " % code + "  ".join(cells))
    lines.append("")
    lines += ["miss: " + miss for miss in misses] or ["no miss"]
    text = "\n".join(lines) + "\n"
    (out / "code_sweep.txt").write_text(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
