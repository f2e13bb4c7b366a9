#!/usr/bin/env python3
"""Each block's shortest bench at the crossings that the locked corners leave out."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/leeward_gm.toml"
CROSSINGS = ["tt_hot", "sf_cold", "fs_cold", "ff_hot_low", "ff_hot_rhigh", "ss_cold_rlow", "ss_hot_rlow",
             "ff_cold_rhigh"]
BENCHES = ["gm_cell", "bias", "trim", "thd", "stab", "start", "wake"]
ROW = re.compile(r"^row (\S+), (met|missed)\b.*?: (.*) at (\S+)$")
LIMITS = ROOT / "signoff" / "leeward_gm.limits.toml"


def stretch_rows():
    """Rows that gate nothing, whose misses are printed but not listed."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"] for row in rows if row.get("stretch")}


def run(bench, corner, out):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                             "--out", str(out / ("%s_%s" % (bench, corner)))],
                            cwd=ROOT, capture_output=True, text=True)
    (out / ("%s_%s.log" % (bench, corner))).write_text(result.stdout + result.stderr)
    figures = ""
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith("%s %s:" % (bench, corner)):
            figures = line.split(":", 1)[1].strip()
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2)))
    if result.returncode != 0 or not figures:
        return "run failed", [("run", "missed")]
    return figures, rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    benches = args.bench or BENCHES

    cases = [(bench, corner) for corner in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case, out), cases)))

    stretch = stretch_rows()
    lines = []
    misses = []
    for corner in CROSSINGS:
        lines.append(corner)
        for bench in benches:
            figures, rows = results[(bench, corner)]
            missed = [name for name, verdict in rows if verdict == "missed" and name not in stretch]
            lines.append("  %-8s %s%s" % (bench, figures, "  (missed: %s)" % ", ".join(missed) if missed else ""))
            misses += ["%s %s: %s" % (corner, bench, name) for name in missed]
    lines.append("")
    lines += ["miss: " + miss for miss in misses] or ["no miss"]
    text = "\n".join(lines) + "\n"
    (out / "crossings.txt").write_text(text)
    print(text, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
