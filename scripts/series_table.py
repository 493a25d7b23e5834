"""Series resistance table of the drawn cells for the datasheet."""

import argparse
import pathlib
import re
import shlex
import sys
import tomllib

from rst import list_table
from simulated import run

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["lna_core", "lna_gain", "lna_buffer", "lna_dac"]


def bench(cell):
    """Nets of the cell's series bench and the limits of its rows."""
    config = tomllib.loads((ROOT / f"signoff/{cell}.toml").read_text())
    found = [entry for entry in config.get("bench", []) if entry["name"] == "series"]
    if len(found) != 1:
        raise SystemExit(f"series_table: signoff/{cell}.toml has no series bench")
    words = shlex.split(found[0]["command"])
    nets = [word.partition(":")[0] for word in words[words.index(cell) + 1:]]
    limits = {row["figure"].removeprefix("series.").removesuffix("_ohm"): row["max"]
              for row in config.get("spec", []) if row["figure"].startswith("series.")}
    return nets, limits


def measure(cell, out):
    """Run the series bench at tt and read what it printed."""
    run(["signoff", "sim", f"signoff/{cell}.toml", "series", "--corner", "tt",
         "--out", f"{out}/{cell}"], "series_table", missed_ok=True)
    log = ROOT / out / cell / "spec" / "series" / "tt" / "command.log"
    if not log.is_file():
        raise SystemExit(f"series_table: no {log}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the drawn cells' series resistance table.")
    parser.add_argument("--out", default="build/series")
    parser.add_argument("--table", default="doc/series_resistance.rst")
    args = parser.parse_args(argv)

    # Write one line per net
    header = ["Cell", "Net", "Shared (ohm)", "Farthest terminal (ohm)", "Terminals",
              "Wiring (fF)", "Row"]
    lines = []
    for cell in CELLS:
        nets, limits = bench(cell)
        figures = measure(cell, args.out)
        for net in nets:
            # PORT@GATE prints its figures as PORT_GATE
            name = net.replace("@", "_")
            keys = [f"{name}_{kind}" for kind in ("ohm", "max_ohm", "terminals", "wiring_ff")]
            missing = [key for key in keys if key not in figures]
            if missing:
                raise SystemExit(f"series_table: {cell} printed no {', '.join(missing)}")
            shared, largest, count, wiring = (figures[key] for key in keys)
            row = f"at most {limits[name]:g} ohm" if name in limits else "printed"
            lines.append([cell, net, f"{shared:.3g}", f"{largest:.3g}", f"{count:.0f}",
                          f"{wiring:.0f}", row])
    text = (".. This table is written by scripts/series_table.py from the series bench of each\n"
            "   drawn cell's configuration at tt. Do not edit it by hand.\n\n"
            + list_table(header, lines))
    (ROOT / args.table).write_text(text)
    print(f"series_table: wrote {args.table} with {len(lines)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
