"""Command bench gm_cell: headroom margins and Gm of the ELTP and CMFB, probed by device name."""

import re
import sys

from leeward import bench
from leeward.bench import BenchError

# The drawn eltp and gm_cell are extracted flat, and their devices cannot be probed by name, so
# this bench takes the schematics of eltp, cmfb and bias, with eltp's wire loads from the
# extraction, instead of the netlist that signoff writes.
SCHEMATICS = ("eltp", "cmfb", "bias")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def compose(template, header, schematics):
    """Deck: the template's title, the corner header and the schematics, then its body."""
    text = bench.expand(bench.BENCHES / template)
    title, body = text.split("\n", 1)
    includes = "".join(".include %s\n" % path for path in schematics)
    return "%s\n.include %s\n%s%s" % (title, header, includes, body)


def figures(log):
    """Figure lines of an ngspice log, each with a finite number."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError("%s is %r, not a number" % (name, text)) from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError("%s is %r, not a finite number" % (name, text))
        found.append((name, value))
    if not found:
        raise BenchError("the deck printed no figure")
    return found


def main():
    try:
        header, _, folder = bench.environment()
        paths = [bench.ROOT / "build" / "spice" / ("%s.spice" % name) for name in SCHEMATICS]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise BenchError("not built: %s" % ", ".join(missing))
        run = bench.simulate(compose("gm_cell.sp", header, paths), folder, "gm_cell")
        log = (run / "ngspice.log").read_text(errors="replace")
        for line in log.splitlines():
            if line.startswith("code "):
                print(line)
        bench.report(figures(log))
    except BenchError as error:
        print("bench failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
