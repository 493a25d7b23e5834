"""Crossing runs of the bonra LNA, outside CI."""

import argparse
import csv
import pathlib
import subprocess
import sys
import tomllib

from simulated import describe

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = "build/crossings"
BENCHES = ["sparam", "noise", "ripple", "supply", "loop", "startup", "twotone", "twotone_low"]

# Corners that the specification's ranges allow beyond the five CI corners
CROSSINGS = [
    ("ss_cold_wcs", "ss", 1.14, -20, "wcs", "wcs", "slow and cold with high rsil"),
    ("ss_hot_bcs", "ss", 1.14, 85, "bcs", "wcs", "slow and hot with low rsil"),
    ("ss_hot_low_rc", "ss", 1.14, 85, "bcs", "bcs", "slow and hot with low rsil and cap_cmim"),
    ("ff_hot_bcs", "ff", 1.32, 85, "bcs", "bcs", "fast and hot with low rsil"),
    ("ff_hot_low", "ff", 1.14, 85, "wcs", "bcs", "fast and hot at low supply"),
    ("ss_cold_high", "ss", 1.32, -20, "bcs", "wcs", "slow and cold at high supply"),
    ("ff_cold_low", "ff", 1.14, -20, "bcs", "bcs", "fast and cold at low supply"),
]


def typical_rows(config):
    """Rows that the specification sets at the typical corner only."""
    rows = set()
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    for spec in limits.get("spec", []) + config.get("spec", []):
        if spec.get("corners") == ["tt"]:
            rows.add(spec["name"])
    return rows


def write_config(path, in_ci):
    lines = ['include = "signoff/bonra.toml"', 'name = "crossings"', ""]
    for name, process, vdd, temp, res, cap, _ in CROSSINGS:
        if name in in_ci:
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{res}"', f'cap = "{cap}"', f'hbt = "{cap}"', ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the short benches at the crossing corners.")
    parser.add_argument("--record", default="doc/crossings.rst", help="file to write")
    args = parser.parse_args(argv)

    # Write a configuration with the crossing corners that CI does not run already
    bonra = tomllib.loads((ROOT / "signoff/bonra.toml").read_text())
    in_ci = {corner["name"] for corner in bonra.get("corner", [])}
    folder = ROOT / OUT
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    write_config(config, in_ci)

    # Run every short bench at every crossing
    corners = ",".join(crossing[0] for crossing in CROSSINGS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", corners,
               "--samples", "0", "-j", "7", "--out", f"{OUT}/run"]
    print("crossings: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    # Keep the record when a row is missed, but not when the run itself failed
    values = folder / "run" / "spec" / "values.csv"
    if not values.is_file() or "SIGNOFF ERROR" in result.stdout + result.stderr:
        print(result.stderr, end="", file=sys.stderr)
        raise SystemExit(f"crossings: signoff sim exited with {result.returncode}")

    simulated = describe(result.stdout)

    # Collect each row's figure at each crossing
    table = {}
    with open(values) as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], {})[entry["where"]] = entry["value"]
    rows = [row for row in table if any(name in table[row] for name, *_ in CROSSINGS)]
    if not rows:
        raise SystemExit(f"crossings: {values} holds no figure at a crossing")

    # Write the record
    header = "   * - Row\n" + "".join(f"     - {name}\n" for name, *_ in CROSSINGS)
    body = ""
    for row in rows:
        body += f"   * - {row}\n" + "".join(
            f"     - {float(table[row][name]):.4g}\n" if name in table[row] else "     - not run\n"
            for name, *_ in CROSSINGS)
    verdicts = "\n".join(f"- {line.strip()}" for line in result.stdout.splitlines()
                          if line.startswith("row "))
    typical = typical_rows(bonra)
    missed = [line for line in result.stdout.splitlines() if line.startswith("row ") and "missed" in line
              and line.split()[1].rstrip(",") not in typical]
    corners_text = "\n".join(f"   * - {name}\n     - {process}\n     - {vdd}\n     - {temp}\n"
                             f"     - {res}\n     - {cap}\n     - {about}\n"
                             f"     - {'yes' if name in in_ci else 'no'}"
                             for name, process, vdd, temp, res, cap, about in CROSSINGS)
    text = f"""Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

The five corners of the locked limits pair each process corner with one supply and rsil
extreme. The crossings below are the other combinations that the specification's ranges allow.
A crossing where a row was once missed is kept as a corner of signoff/bonra.toml, so that CI
runs every row there too. Every short bench of the
whole LNA (sparam, noise, ripple, supply, loop, startup and twotone, which together cover each
block) was run once at each crossing, with no mismatch samples, by
``{" ".join(command)}``, with {simulated}.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - rsil
     - cap_cmim
     - What it tests
     - Corner of CI
{corners_text}

.. list-table::
   :header-rows: 1

{header}{body}
The limits of every row are those of signoff/bonra.toml. signoff sim judged them as follows. The
rows {", ".join(sorted(typical))} hold at the typical corner only, so their figures at a crossing are
given for information and are not counted as misses.

{verdicts}
"""
    (ROOT / args.record).write_text(text)
    print(f"crossings: wrote {args.record}, {len(missed)} rows missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
