"""Compression record of the bonra LNA at every corner."""

import argparse
import pathlib
import re
import sys

from rst import list_table
from simulated import describe, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/bonra.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_hot_bcs"]
NAMES = ["gain_0g9_db", "p1db_0g9_dbm", "gain_2g4_db", "p1db_2g4_dbm"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(out, corner):
    """Read the figures that the compression bench printed for one corner."""
    log = ROOT / out / "spec" / "compression" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"compression_record: no bench output {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise SystemExit(f"compression_record: {log} gives no {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the compression points at every corner.")
    parser.add_argument("--record", default="doc/compression.rst", help="file to write")
    parser.add_argument("--out", default="build/compression", help="signoff run folder")
    args = parser.parse_args(argv)

    # Run the bench at every corner in one call
    command = ["signoff", "sim", CONFIG, "compression", "--corner", ",".join(CORNERS),
               "-j", str(len(CORNERS)), "--out", args.out]
    stdout = run(command, "compression_record")
    simulated = describe(stdout)

    # Write one line per corner
    rows = []
    for corner in CORNERS:
        found = figures(args.out, corner)
        rows.append([corner] + [f"{found[name]:.1f}" for name in NAMES])
    header = ["Corner", "Gain at 0.9 GHz (dB)", "Input P1dB at 0.9 GHz (dBm)",
              "Gain at 2.4 GHz (dB)", "Input P1dB at 2.4 GHz (dBm)"]
    text = (".. This table is written by scripts/compression_record.py (make compression). "
            "Do not edit it by hand.\n\n"
            f"From ``{' '.join(command)}`` with {simulated}.\n\n" + list_table(header, rows))
    (ROOT / args.record).write_text(text)
    print(f"compression_record: wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
