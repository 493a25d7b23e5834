"""Settled two-tone record of the bonra LNA at every corner."""

import argparse
import pathlib
import re
import subprocess
import sys

from simulated import describe

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/bonra.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
AGREEMENT_DB = 0.5
MODEL_AGREEMENT_DB = 1.0
FIGURE = re.compile(r"^(\w+) = (\S+)(?: at (\S+))?$")


def simulate(bench, corners, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "-j", str(len(corners)), "--out", out]
    print("twotone_record: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        raise SystemExit(f"twotone_record: signoff sim {bench} exited with {result.returncode}")
    return command, describe(result.stdout)


def figures(out, bench, corner):
    """Read the figures that the post step printed for one corner."""
    log = ROOT / out / "spec" / bench / corner / "post.log"
    if not log.is_file():
        raise SystemExit(f"twotone_record: no post step output {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value, node = match.groups()
            found[f"{name} {node}" if node else name] = float(value)
    if "iip3_dbm" not in found:
        raise SystemExit(f"twotone_record: {log} gives no iip3_dbm")
    return found


def model_figures(out, corner):
    """Read the figures that the model bench printed for one corner."""
    log = ROOT / out / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"twotone_record: no model bench output {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if "iip3_dbm" not in found:
        raise SystemExit(f"twotone_record: {log} gives no iip3_dbm")
    return found


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    # Count only changes that can move a figure, not documents
    sources = ["xschem", "benches", "layout", "bonra", "scripts", "signoff/bonra.toml",
               "signoff/bonra.limits.toml", "Makefile", "model"]
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *sources],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to its sources" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the settled two-tone run at every corner.")
    parser.add_argument("--record", default="doc/twotone_record.rst", help="file to write")
    parser.add_argument("--out", default="build/twotone", help="signoff run folder")
    args = parser.parse_args(argv)

    # Run the long record at every corner and the short bench at tt
    long_command, simulated = simulate("twotone_long", CORNERS, args.out)
    simulate("twotone", ["tt"], args.out + "_short")
    model_command, _ = simulate("model", CORNERS, args.out + "_model")
    records = {corner: figures(args.out, "twotone_long", corner) for corner in CORNERS}
    models = {corner: model_figures(args.out + "_model", corner)["iip3_dbm"] for corner in CORNERS}
    short = figures(args.out + "_short", "twotone", "tt")["iip3_dbm"]
    difference = short - records["tt"]["iip3_dbm"]
    agrees = abs(difference) <= AGREEMENT_DB
    model_difference = models["tt"] - records["tt"]["iip3_dbm"]
    model_agrees = abs(model_difference) <= MODEL_AGREEMENT_DB
    print(f"twotone_record: IIP3 at tt, transistors {records['tt']['iip3_dbm']:.2f} dBm, "
          f"model.iip3_dbm {models['tt']:.2f} dBm", flush=True)

    # Write the record
    worst = min(CORNERS, key=lambda corner: records[corner]["iip3_dbm"])
    rows = []
    for corner in CORNERS:
        found = records[corner]
        rows.append(f"   * - {corner}\n     - {found['iip3_dbm']:.2f}\n     - {found['im3_dbc']:.1f}\n"
                    f"     - {found['tone_gain_db']:.2f}\n     - {found['node_iip3_dbm v(rfin)']:.1f}\n"
                    f"     - {found['node_iip3_dbm v(xdut.x)']:.1f}\n     - {found['node_iip3_dbm v(xdut.g)']:.1f}\n"
                    f"     - {models[corner]:.2f}")
    verdict = "agrees" if agrees else "does not agree"
    text = f"""Two-tone record
===============

This file is written by ``make twotone`` (scripts/twotone_record.py). Do not edit it by hand.

The record is a transient of the whole LNA, from the operating point, with two
tones of -30 dBm available each at 2.40 and 2.42 GHz from the 50 ohm port. Each tone and each
third-order product is taken on its exact bin from 30 to 130 ns, two beat periods after 30 ns of
settling, and IIP3 is referred to the available power of one tone using the worse product. The
node columns give the same intercept taken at rfin, x and g.

It was made by ``{" ".join(long_command)}`` on commit {commit()}.
It ran with {simulated}.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IM3 below tone (dB)
     - Tone gain (dB)
     - IIP3 at rfin (dBm)
     - IIP3 at x (dBm)
     - IIP3 at g (dBm)
     - Model IIP3 (dBm)
{chr(10).join(rows)}

The worst corner is {worst}, at {records[worst]['iip3_dbm']:.2f} dBm. The short CI bench (twotone,
one beat period after 10 ns) gives {short:.2f} dBm at tt, {difference:+.2f} dB from this record, so it
{verdict} within {AGREEMENT_DB} dB.

The model column is model.iip3_dbm, the same two tones on the Verilog-A model fitted at each
corner by ``{" ".join(model_command)}``. At tt the model gives {models['tt']:.2f} dBm,
{model_difference:+.2f} dB from this record, so it {"agrees" if model_agrees else "does not agree"}
within {MODEL_AGREEMENT_DB:g} dB.
"""
    path = ROOT / args.record
    path.write_text(text)
    print(f"twotone_record: wrote {args.record}, worst {worst} at {records[worst]['iip3_dbm']:.2f} dBm, "
          f"short bench {difference:+.2f} dB at tt, model {model_difference:+.2f} dB at tt")
    return 0 if agrees and model_agrees else 1


if __name__ == "__main__":
    sys.exit(main())
