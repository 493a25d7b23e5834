"""Noise contributors of the bonra LNA."""

import argparse
import math
import re
import sys

from bonra.textfile import read_text, run_file

PREFIX = "onoise_"
SPECTRUM = "onoise_spectrum"
SUM_TOLERANCE = 0.02
SHARE_FLOOR_PCT = 0.5
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class NoiseError(Exception):
    pass


def read_lines(path):
    return read_text(path, NoiseError, "line").splitlines()


def parse(path):
    """Return every onoise_ name with the list of values printed for it."""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.startswith(PREFIX):
            continue
        name, equals, value = line.partition(" = ")
        name, value = name.rstrip(), value.strip()
        if not equals or not NUMBER.fullmatch(value):
            raise NoiseError(f"{path}: line {number} holds no number: {line.strip()}")
        density = float(value)
        if not math.isfinite(density) or density < 0:
            raise NoiseError(f"{path}: line {number} gives {name} a density of {value}")
        values.setdefault(name, []).append(density)
    return values


def is_mechanism(name, names):
    # A mechanism line extends its device's name with "_" and the mechanism
    return any(name[:index] in names for index, char in enumerate(name)
               if char == "_" and index > len(PREFIX))


def totals(values):
    """Return the output noise density of every device and of the whole circuit."""
    if SPECTRUM not in values:
        raise NoiseError(f"no {SPECTRUM} line, so the noise summary is missing")
    devices = {}
    for name, densities in values.items():
        if name == SPECTRUM or is_mechanism(name, values):
            continue
        devices[name] = densities
    if not devices:
        raise NoiseError("no device totals among the onoise_ lines")

    # Refuse a repeated total, since a second summary in one log cannot be told apart
    for name, densities in [(SPECTRUM, values[SPECTRUM]), *devices.items()]:
        if len(densities) > 1:
            raise NoiseError(f"{name} is printed {len(densities)} times")
    return {name: densities[0] for name, densities in devices.items()}, values[SPECTRUM][0]


def instance(name):
    """Instance path of a device, for example xcore.xmn1 for onoise_n.xdut.xcore.xmn1.nsg13_lv_nmos."""
    name = name[len(PREFIX):]
    if not re.match(r"[a-z]\.", name, re.IGNORECASE):
        return name
    parts = name[2:].split(".")
    if parts[0] == "xdut":
        parts = parts[1:]

    # Drop the element inside the PDK cell, because every DUT device is a PDK subcircuit call
    if len(parts) > 1:
        parts = parts[:-1]
    return ".".join(parts)


def shares(devices, spectrum):
    """Return (share in percent, instance) of every device, largest first."""
    total = spectrum ** 2
    if total == 0:
        raise NoiseError(f"{SPECTRUM} is zero")
    summed = math.fsum(density ** 2 for density in devices.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"device totals add up to {100 * summed / total:.2f} % of {SPECTRUM} "
                         f"squared, so the noise summary is garbled or incomplete")

    # Add up devices that share one instance path
    power = {}
    for name, density in devices.items():
        path = instance(name)
        power[path] = power.get(path, 0.0) + density ** 2
    return sorted(((100 * value / total, path) for path, value in power.items()),
                  key=lambda item: (-item[0], item[1]))


def read(path):
    """Read an ngspice noise log and return its device totals and ranked shares."""
    values = parse(path)
    try:
        devices, spectrum = totals(values)
        return devices, shares(devices, spectrum)
    except NoiseError as error:
        raise NoiseError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.noise",
                                     description="Print the devices that set the LNA output noise.")
    parser.add_argument("log", nargs="?", help="ngspice log, default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        devices, ranked = read(run_file(args.log, "run.log", NoiseError))
    except NoiseError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    for share, path in ranked:
        if share >= SHARE_FLOOR_PCT:
            print(f"noise_share_pct = {share:.1f} at {path}")
    print(f"noise_devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
