"""Performance table of the bonra datasheet from a signoff run."""

import argparse
import csv
import pathlib
import sys
import tomllib

from rst import list_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/bonra.toml"


def rows():
    """Every row of the specification and of the project, in the order of the configuration."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits["spec"] + config.get("spec", [])


def corners():
    """Every corner of the configuration, the locked ones first."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return [corner["name"] for corner in limits["corner"] + config.get("corner", [])]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + f" {row.get('unit', '')}".rstrip()
    return text + (" (stretch)" if row.get("stretch") else "")


def provenance():
    """Which cells every row simulates from their layouts, from the configuration's layout keys."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    cells = config["library"]["cells"]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    resistive = all(cell.get("parasitics") == "rc" for cell in config.get("cell", [])
                    if cell.get("layout"))
    schematic = [cell for cell in cells if cell not in drawn]
    how = " with wiring resistance" if resistive else ""
    text = f"{', '.join(drawn)} extracted{how}" if drawn else "every cell from the schematic"
    if drawn and schematic:
        text += f", {', '.join(schematic)} from the schematic"
    return text


def source(row, extracted):
    if row["figure"].startswith("model."):
        return "model fitted to the transistors, " + extracted
    return "transistors, " + extracted


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"datasheet_table: no {path}, run signoff run {CONFIG} first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if set(record) < {"row", "where", "value"}:
                raise SystemExit(f"datasheet_table: {path} lacks the row, where or value column")
            try:
                values.setdefault(record["row"], {}).setdefault(record["where"], []).append(
                    float(record["value"]))
            except ValueError:
                raise SystemExit(f"datasheet_table: {path}: value {record['value']!r} of "
                                 f"{record['row']} is not a number") from None
    return values


def worst(row, found):
    """The judged value at each place, the lowest for a lower limit and the highest otherwise."""
    pick = min if "min" in row else max
    return {where: pick(values) for where, values in found.items()}


def cell(found, corner):
    return f"{found[corner]:.3g}" if corner in found else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's performance table.")
    parser.add_argument("--values", default="build/signoff/bonra/spec/values.csv")
    parser.add_argument("--table", default="doc/performance.rst")
    parser.add_argument("--run", default=f"signoff run {CONFIG}",
                        help="the command that made the values, for the table's note")
    args = parser.parse_args(argv)
    values = read_values(ROOT / args.values)
    extracted = provenance()

    # Check every row has a figure
    missing = [row["name"] for row in rows() if row["name"] not in values]
    if missing:
        raise SystemExit(f"datasheet_table: no value for {', '.join(missing)} in {args.values}")

    # Write one line per row
    names = corners()
    header = ["Row", "Limit"] + names + ["Other", "Source"]
    lines = []
    for row in rows():
        found = worst(row, values[row["name"]])
        other = ", ".join(f"{where} {value:.3g}" for where, value in found.items()
                          if where not in names)
        fields = [row["about"], limit_text(row)] + [cell(found, corner) for corner in names]
        fields += [other, source(row, extracted)]
        lines.append(fields)
    text = (".. This table is written by scripts/datasheet_table.py from the values of\n"
            f"   ``{args.run}``. Do not edit it by hand.\n\n" + list_table(header, lines))
    (ROOT / args.table).write_text(text)
    print(f"datasheet_table: wrote {args.table} with {len(lines)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
