"""Model cards and parameter table of the bonra Verilog-A model."""

import argparse
import pathlib
import re
import sys
import tomllib

from rst import list_table
from simulated import describe, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/bonra.toml"
CARD = re.compile(r"^\+ (\w+) = (\S+)$")

# Parameters shown in the datasheet table, with their scale and unit
TABLE = [
    ("r_in", 1, "ohm"), ("l_in", 1e9, "nH"), ("c_in_series", 1e12, "pF"), ("c_in", 1e12, "pF"),
    ("g_in", 1e3, "mS"), ("a_x", 1, ""), ("a_out", 1, ""), ("c2_gain", 1, "1/V"),
    ("c3_gain", 1, "1/V^2"), ("k2_gain", 1e3, "mA/V^2"), ("k3_gain", 1e3, "mA/V^3"),
    ("r_out", 1, "ohm"), ("c_out", 1e12, "pF"), ("noise_v", 1e9, "nV/rtHz"),
    ("noise_i", 1e12, "pA/rtHz"), ("vin_dc", 1, "V"), ("vout_dc", 1, "V"),
]


def corners():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return [corner["name"] for corner in limits["corner"] + config.get("corner", [])]


def read_card(path):
    if not path.is_file():
        raise SystemExit(f"model_library: no model card {path}")
    values = {}
    for line in path.read_text().splitlines()[1:]:
        match = CARD.match(line.strip())
        if not match:
            raise SystemExit(f"model_library: {path}: line not understood: {line}")
        values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"model_library: {path} holds no parameter")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at every corner and write its cards.")
    parser.add_argument("--out", default="build/model_library", help="signoff run folder")
    parser.add_argument("--library", default="model/bonra_corners.lib", help="model cards to write")
    parser.add_argument("--table", default="doc/model_parameters.rst", help="table to write")
    args = parser.parse_args(argv)

    # Fit at every corner
    names = corners()
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(names),
               "-j", str(len(names)), "--out", args.out]
    stdout = run(command, "model_library")
    simulated = describe(stdout)
    cards = {name: read_card(ROOT / args.out / "spec" / "model" / name / "bonra_fit.mod")
             for name in names}

    # Write one model card per corner
    header = (f"* bonra Verilog-A model cards, one per corner\n"
              f"* Written by scripts/model_library.py from `{' '.join(command)}`,\n"
              f"* with {simulated}. Do not edit by hand.\n")
    blocks = []
    for name, values in cards.items():
        lines = [f".model bonra_{name} bonra"]
        lines += [f"+ {key} = {value:.9g}" for key, value in sorted(values.items())]
        blocks.append("\n".join(lines))
    (ROOT / args.library).write_text(header + "\n" + "\n\n".join(blocks) + "\n")

    # Write the datasheet table
    rows = [[f"{key} ({unit})" if unit else key]
            + [f"{cards[name][key] * scale:.4g}" for name in names] for key, scale, unit in TABLE]
    table = (".. This table is written by scripts/model_library.py (make model_library). "
             "Do not edit it by hand.\n\n"
             f"Fitted by ``{' '.join(command)}`` with {simulated}.\n\n"
             + list_table(["Parameter"] + names, rows))
    (ROOT / args.table).write_text(table)
    print(f"model_library: wrote {args.library} and {args.table} for {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
