"""What a signoff sim run simulated from layout and from schematic."""

import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def describe(stdout, config="signoff/bonra.toml"):
    """Name the cells extracted from layout and those simulated from schematic."""
    closing = [line for line in stdout.splitlines() if line.startswith("Not a sign-off.")]
    if not closing:
        raise SystemExit("signoff sim printed no closing line")
    text = closing[-1].removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    if text in ("Configured netlists", "Extracted netlists"):
        # every cell of the configuration ran on the netlist its layout key gives
        schematic = []
    elif text.startswith("Schematic of "):
        schematic = [cell.strip() for cell in text.removeprefix("Schematic of ").split(",")]
    else:
        raise SystemExit(f"signoff sim closing line not understood: {closing[-1]}")
    settings = tomllib.loads((ROOT / config).read_text())
    cells = settings["library"]["cells"]
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return f"every cell ({', '.join(schematic)}) simulated from its schematic"
    resistive = {entry["name"] for entry in settings.get("cell", [])
                 if entry.get("parasitics") == "rc"}
    how = "with the resistance of the wiring" if set(extracted) <= resistive else "capacitance only"
    layouts = "their layouts" if len(extracted) > 1 else "its layout"
    text = f"{', '.join(extracted)} extracted from {layouts} ({how})"
    if schematic:
        text += f", {', '.join(schematic)} simulated from the schematic"
    return text


def run(command, who, missed_ok=False):
    """Run a signoff sim command from the project's root, and stop on a failed bench.

    signoff sim exits 1 on a missed row too; with missed_ok that alone does not stop the record.
    """
    print(f"{who}: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    allowed = (0, 1) if missed_ok else (0,)
    if (result.returncode not in allowed or "exited with" in result.stdout
            or "not measured" in result.stdout):
        print(result.stderr, end="", file=sys.stderr)
        raise SystemExit(f"{who}: signoff sim failed")
    return result.stdout
